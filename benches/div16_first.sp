div16 first DIV edge after DIVRST, released by the kit cells from a reference edge, over VCO phase and frequency
* The release is made as in the whole loop, with no delay typed in: a 156.25 MHz reference (30 ps edges, resting at
* vdd/2 until its first edge) through the reference buffer's kit path (inv_1, then inv_2, inv_4, inv_8 to REFCK; inv_1,
* dfrbp_1 divide-by-2 and buf_4 to CLKSYS), the logic's DIVRST flip-flop (dfrbp_1 clocked by CLKSYS; its Q_N is DIVRST,
* high from the power-on reset until the first CLKSYS rise) and pll_front's buffer (buf_2) into div2, div16 and the
* PFD's reset pin (an inv_1). REFCK and CLKSYS each carry 10 fF of wire; REFCK drives an inv_1 for the PFD's pin and
* CLKSYS a second logic flip-flop.
* The VCO clock: an ideal pulse into a kit inv_8 (real source impedance and edges) into div2, then div16; DIV drives a
* PFD flip-flop's clock pin, CNTCK a logic flip-flop's clock pin.
* Nine runs of the same circuit: VCO at 4.9, 5.0 and 5.1 GHz (the band range used in lock), each started at three
* phases (0, 1/3 and 2/3 of a VCO period) against the reference, since the first edge depends on the oscillator's
* phase at the release (up to one VCO period).
* Prints for each run, against the REFCK rise that caused the release (through the CLKSYS rise before the release):
*   first_div_error_ps        first DIV rise - (that REFCK rise + one reference period, 6.4 ns)
*   release_to_div_vco_cycles VCO cycles from the DIVRST release (half supply at the dividers' pins) to that DIV rise
*   div_latency_ps            the same time less the 25 VCO cycles that the dividers' preload leaves (a design count)
*   reference_to_release_ps   REFCK rise to the DIVRST release
* and over the nine runs the worst error of each sign (first_div_error_max_ps, first_div_error_min_ps).
* A run where DIVRST, CLKSYS, REFCK or DIV has no edge, or DIV rises before the release, fails the bench.
VDD vdd 0 {vdd}
VPOR porb 0 pwl(0 0 0.1n 0 0.13n {vdd})
VREF refsrc 0 pwl(0 {vdd/2} 0.9n {vdd/2} 0.93n 0 1.0n 0 1.03n {vdd} 4.2n {vdd} 4.23n 0 7.4n 0 7.43n {vdd} 10.6n {vdd} 10.63n 0)
* reference buffer's kit path
xrd rd refsrc vdd 0 sg13g2_inv_1
xre re rd vdd 0 sg13g2_inv_2
xrf rf re vdd 0 sg13g2_inv_4
xrk refck rf vdd 0 sg13g2_inv_8
XCrk refck 0 cparasitic C=10f
xpref pr refck vdd 0 sg13g2_inv_1
xck ckd rd vdd 0 sg13g2_inv_1
xcff csq csqn ckd csqn porb vdd 0 sg13g2_dfrbp_1
xcb clksys csq vdd 0 sg13g2_buf_4
XCcs clksys 0 cparasitic C=10f
xlg lgq lgqn clksys vdd porb vdd 0 sg13g2_dfrbp_1
* the logic's DIVRST flip-flop and pll_front's buffer
xl lq rstl clksys vdd porb vdd 0 sg13g2_dfrbp_1
xr rst rstl vdd 0 sg13g2_buf_2
xp pp rst vdd 0 sg13g2_inv_1
* VCO clock (re-timed by alter in each run), dividers and their loads
VCK cki 0 pulse(0 {vdd} 0 20p 20p {0.5/5e9-20p} {1/5e9})
xb ck cki vdd 0 sg13g2_inv_8
xd vdd 0 ck d2 rst div2
xe vdd 0 d2 div cnt rst div16
xfa qa qna div vdd vdd vdd 0 sg13g2_dfrbp_1
xfb qb qnb cnt vdd vdd vdd 0 sg13g2_dfrbp_1

.options method=trap

.control
op
let vs0 = v(vdd)
let half0 = vs0/2
set vsv = "$&vs0"
set halfv = "$&half0"
set emaxv = -1e6
set eminv = 1e6
set bad = 0
foreach fq 4.9e9 5.0e9 5.1e9
  foreach ph 0 0.3333 0.6667
    let per = 1/$fq
    let pw = 0.5/$fq - 2e-11
    let td = $ph/$fq
    alter @vck[pulse] = [ 0 $vsv $&td 2e-11 2e-11 $&pw $&per ]
    * max step 5 ps: 40 steps a VCO cycle, within 0.1 ps of 4 ps on every first DIV edge; that edge is due near
    * 7.5 ns (8.1 ns at slow)
    tran 1p 8.6n 0 5p
    let trel = -1e3
    meas tran trel when v(rst)=$halfv fall=1 > /dev/null
    let trels = trel
    let tcs = -1e3
    meas tran tcs when v(clksys)=$halfv rise=last to=$&trels > /dev/null
    let tcss = tcs
    let tref = -1e3
    meas tran tref when v(refck)=$halfv rise=last to=$&tcss > /dev/null
    let tdv = -1e3
    meas tran tdv when v(div)=$halfv rise=1 > /dev/null
    let dvpre = -1e3
    meas tran dvpre max v(div) from=0.2n to=$&trels > /dev/null
    let tend = time[length(time)-1]
    if trel lt -999 or tcs lt -999 or tref lt -999 or tdv lt -999 or dvpre lt -999 or tend lt 8.59e-9
      echo "error: a release or DIV edge is missing, or the run stopped early, at $fq Hz, phase $ph"
      set bad = 1
    else
      if tdv lt trel or dvpre gt $halfv
        echo "error: DIV rose before or at the release at $fq Hz, phase $ph"
        set bad = 1
      else
        let err = (tdv - tref - 6.4e-9) * 1e12
        let cyc = (tdv - trel) * $fq
        let lat = (tdv - trel - 25 / $fq) * 1e12
        let rel = (trel - tref) * 1e12
        echo "run at $fq Hz, phase $ph of a VCO period:"
        echo "first_div_error_ps = $&err"
        echo "release_to_div_vco_cycles = $&cyc"
        echo "div_latency_ps = $&lat"
        echo "reference_to_release_ps = $&rel"
        let emax = $emaxv
        let emin = $eminv
        if err gt emax
          set emaxv = "$&err"
        end
        if err lt emin
          set eminv = "$&err"
        end
      end
    end
  end
end
if $bad = 1
  quit 1
end
echo "first_div_error_max_ps = $emaxv"
echo "first_div_error_min_ps = $eminv"
.endc
.end
