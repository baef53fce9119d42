div16 bench: div2 then div16 from a buffered VCO-rate clock at 4.2, 5.0 and 6.0 GHz
* One chain, run once at each clock frequency (the whole VCO range and its middle).
* The chain: ideal pulse -> kit inverter (inv_8, real source impedance and edges) -> div2 -> div16.
* DIV drives a PFD flip-flop's clock pin (kit dfrbp_1), CNTCK a logic flip-flop's clock pin (kit dfrbp_1).
* div16 has its own supply branch (ammeter) so its power excludes div2 and the loads.
* DIVRST (through a kit buffer) is high until 1.0 ns, in the middle of a clock low phase, then released.
* div16 starts preloaded (count 4) and div2 gives its first D2 rise at the second clock fall: the first DIV rise comes
* 25 VCO cycles (a full count of 32 less 7) plus the latency after the release; div_latency_ps is the time beyond
* those 25 cycles. The release against a reference edge,
* made by the kit cells, is bench div16_first.
VDD vdd 0 {vdd}
VRST rstin 0 pwl(0 {vdd} 1.0n {vdd} 1.03n 0)
xbr rst rstin vdd 0 sg13g2_buf_4

* clock period set by alter in each run
VCK ckin 0 pulse(0 {vdd} 0.05n 20p 20p {0.5/4.2e9-20p} {1/4.2e9})
xb ck ckin vdd 0 sg13g2_inv_8

xd vdd 0 ck d2 rst div2

Vm vdd vl 0
xl vl 0 d2 div cnt rst div16

xfa qa qna div vdd vdd vdd 0 sg13g2_dfrbp_1
xfb qb qnb cnt vdd vdd vdd 0 sg13g2_dfrbp_1

* DIVRST LOAD
* The kit buffer drives three chains' reset gates, two of them copies of the cells' reset devices below: the load that
* the release figures were set with. The first DIV edge follows the release edge's slope; with one chain's load it
* comes a VCO cycle earlier at 5.0 GHz.
.subckt divrst_gates VDD VSS DIVRST
XMr1 VSS DIVRST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMr2 VSS DIVRST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XNrb VSS DIVRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPrb VDD DIVRST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPrb VDD DIVRST VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 m=1
XMNrb VSS DIVRST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMar1 VSS DIVRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMar3 VSS DIVRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbr1 VSS DIVRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMbr3 VSS DIVRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMcr1 VSS DIVRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMcr2 VSS DIVRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMdr1 VSS DIVRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdr3 VSS DIVRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends divrst_gates
xg1 vdd 0 rst divrst_gates
xg2 vdd 0 rst divrst_gates

.options method=trap

.control
op
let vs0 = v(vdd)
set vsv = "$&vs0"
foreach f 42 50 60
  let fck = $f * 1e8
  let per = 1/fck
  let pw = 0.5/fck - 2e-11
  alter @vck[pulse] = [ 0 $vsv 5e-11 2e-11 2e-11 $&pw $&per ]
  * max step 5 ps: 33 steps a cycle at 6 GHz; the third DIV rise after the release is due by 1.2 ns + 97 VCO cycles
  let tstop = 1.2e-9 + 97/fck
  tran 1p $&tstop 0 5p
  * tran opens a new plot, where the vectors made before it are not seen
  let fck = $f * 1e8
  let half = v(vdd)[0]/2
  let lo = v(vdd)[0]*0.1
  let hi = v(vdd)[0]*0.9
  let vsup = v(vdd)[0]
  let npt = length(time)
  let tt1 = time[1,npt-1]
  let trel = -1e3
  meas tran trel when v(rst)=$&half fall=1 > /dev/null
  if trel lt -999
    echo "error: no DIVRST release at $f"
    quit 1
  end
  * --- DIV rising edges after the release: first (alignment), second and third (one full period)
  let tdv1 = -1e3
  meas tran tdv1 when v(div)=$&half rise=1 > /dev/null
  let tdv2 = -1e3
  meas tran tdv2 when v(div)=$&half rise=2 > /dev/null
  let tdv3 = -1e3
  meas tran tdv3 when v(div)=$&half rise=3 > /dev/null
  let divrst = -1e3
  meas tran divrst max v(div) from=0.3n to=1n > /dev/null
  let tr10 = -1e3
  meas tran tr10 when v(div)=$&lo rise=2 > /dev/null
  let tr90 = -1e3
  meas tran tr90 when v(div)=$&hi rise=2 > /dev/null
  let tf90 = -1e3
  meas tran tf90 when v(div)=$&hi fall=2 > /dev/null
  let tf10 = -1e3
  meas tran tf10 when v(div)=$&lo fall=2 > /dev/null
  let tc1 = -1e3
  meas tran tc1 when v(cnt)=$&half rise=3 > /dev/null
  let tc2 = -1e3
  meas tran tc2 when v(cnt)=$&half rise=5 > /dev/null
  if tdv1 lt -999 or tdv2 lt -999 or tdv3 lt -999 or divrst lt -999 or tr10 lt -999 or tr90 lt -999 or tf90 lt -999 or tf10 lt -999 or tc1 lt -999 or tc2 lt -999
    echo "error: a DIV or CNTCK measurement failed at $f"
    quit 1
  end
  let a = tdv2
  let b = tdv3
  let iavg = -1e3
  meas tran iavg avg i(vm) from=$&a to=$&b > /dev/null
  if iavg lt -999
    echo "error: no supply average at $f"
    quit 1
  end
  * --- D2 rises (div16's CK) in one DIV period
  let ad2 = v(d2) gt half
  let rd2 = ad2[1,npt-1] * (1 - ad2[0,npt-2])
  let inper = (tt1 ge tdv2) * (tt1 lt tdv3)
  let nd2 = mean(rd2 * inper) * (npt - 1)
  let relcyc = (tdv1 - trel) * fck
  let latps = (tdv1 - trel - 25/fck) * 1e12
  let percyc = (tdv3 - tdv2) * fck
  let trise = (tr90 - tr10) * 1e12
  let tfall = (tf10 - tf90) * 1e12
  let fcnt = 2e-6 / (tc2 - tc1)
  let cntratio = fck / 1e6 / fcnt
  let pmw = iavg * vsup * 1e3
  let dvr = divrst
  * --- D2 edge (div16's CK) that retimes the first DIV rise, and its delay to DIV
  let tck = -1e3
  meas tran tck when v(d2)=$&half rise=last to=$&a > /dev/null
  * --- retiming margins of the DIV retimer (on qab): data edge to sampling clock edge, both sides, worst over the events
  let su1 = 1
  let ho1 = 1
  foreach ev rise=1 fall=1 rise=2 fall=2
    let td = -1e3
    meas tran td when v(xl.qd)=$&half $ev > /dev/null
    if td lt -999
      echo "error: retimer 1 data edge $ev missing at $f"
      quit 1
    end
    let tds = td
    let tn = -1e3
    meas tran tn when v(xl.qab)=$&half rise=1 from=$&tds > /dev/null
    let tp = -1e3
    meas tran tp when v(xl.qab)=$&half rise=last to=$&tds > /dev/null
    if tn lt -999 or tp lt -999
      echo "error: retimer 1 clock edge missing at $f"
      quit 1
    end
    if tn - td lt su1
      let su1 = tn - td
    end
    if td - tp lt ho1
      let ho1 = td - tp
    end
    unlet td tn tp
  end
  let su1 = su1 * 1e12
  let ho1 = ho1 * 1e12
  if tck lt -999
    echo "error: no D2 edge before DIV at $f"
    quit 1
  end
  let ckdiv = (tdv2 - tck) * 1e12
  echo "d2_per_div_$f = $&nd2"
  echo "div_period_vco_cycles_$f = $&percyc"
  echo "release_to_div_vco_cycles_$f = $&relcyc"
  echo "div_latency_ps_$f = $&latps"
  echo "d2_to_div_ps_$f = $&ckdiv"
  echo "div_in_reset_v_$f = $&dvr"
  echo "div_rise_ps_$f = $&trise"
  echo "div_fall_ps_$f = $&tfall"
  echo "cntck_mhz_$f = $&fcnt"
  echo "vco_per_cntck_$f = $&cntratio"
  echo "retime1_setup_ps_$f = $&su1"
  echo "retime1_hold_ps_$f = $&ho1"
  echo "power_mw_$f = $&pmw"
  unlet tdv1 tdv2 tdv3 divrst tr10 tr90 tf90 tf10 tc1 tc2 iavg tck trel
end
.endc
.end
