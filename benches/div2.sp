div2 bench: CML divide-by-2 clocked through a kit inverter at 4.2, 5.0 and 6.0 GHz, each loaded by a div16
* One copy, run once at each clock frequency (the band search sweeps the whole VCO range) and once with its clock at
* rest: a CML divider with no clock may run at its own frequency, and the band search must not read that as a band
* at the target.
* div2 has its own supply branch (an ammeter from vdd) so its power excludes the buffer and the load.
* Stimuli at the bench's edge only: an ideal pulse into a kit inverter (real source impedance and edges).
VDD vdd 0 {vdd}

* DIVRST: high (reset held, clock running) until 1.0 ns, then released through a kit buffer
VRST rstin 0 pwl(0 {vdd} 1.0n {vdd} 1.03n 0)
xbr rst rstin vdd 0 sg13g2_buf_4

* clock: an ideal pulse into a kit inverter (inv_8); it stands in for outbuf's CKDIV branch. Set by alter in each
* run; at rest the inverter's input is held high.
VCK ckin 0 pulse(0 {vdd} 0.05n 20p 20p {0.5/4.2e9-20p} {1/4.2e9})
xb ck ckin vdd 0 sg13g2_inv_8

* device under test, on its own ammeter
Vm vdd vd 0
xd vd 0 ck d2 rst div2

* loads: the next stage, div16, whose DIV drives a PFD flip-flop's clock pin and CNTCK a logic flip-flop's
xl vdd 0 d2 div cnt rst div16
xfa qa qna div vdd vdd vdd 0 sg13g2_dfrbp_1
xfb qb qnb cnt vdd vdd vdd 0 sg13g2_dfrbp_1

* DIVRST LOAD
* The kit buffer drives four copies' reset gates, three of them copies of the cells' reset devices below: the load
* that the bench's figures were set with, so the release edge keeps its slope.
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
xg3 vdd 0 rst divrst_gates

.options method=trap

.control
op
let vs0 = v(vdd)
set vsv = "$&vs0"
foreach f 42 50 60
  let fck = $f * 1e8
  let tck = 1/fck
  let pw = 0.5*tck - 2e-11
  alter @vck[pulse] = [ 0 $vsv 5e-11 2e-11 2e-11 $&pw $&tck ]
  * window: 16 clock periods from half a period after a source edge, after the release at 1 ns
  let w0 = 0.05e-9 + (floor((2e-9 - 0.05e-9)/tck) + 0.5) * tck
  let w1 = w0 + 16 * tck
  * max step 5 ps: 33 steps a cycle at 6 GHz; the run ends one clock period after the window
  let tstop = w1 + tck
  tran 1p $&tstop 0 5p
  * tran opens a new plot, where the vectors made before it are not seen
  let fck = $f * 1e8
  let tck = 1/fck
  let w0 = 0.05e-9 + (floor((2e-9 - 0.05e-9)/tck) + 0.5) * tck
  let w1 = w0 + 16 * tck
  let half = v(vdd)[0]/2
  let vsup = v(vdd)[0]
  let npt = length(time)
  let tt1 = time[1,npt-1]
  let inwin = (tt1 ge w0) * (tt1 lt w1)
  let inrst = (tt1 ge 0.3e-9) * (tt1 lt 1.0e-9)
  let ack = v(ck) gt half
  let ad2 = v(d2) gt half
  let rck = ack[1,npt-1] * (1 - ack[0,npt-2])
  let rd2 = ad2[1,npt-1] * (1 - ad2[0,npt-2])
  let nck = mean(rck * inwin) * (npt - 1)
  let nd2 = mean(rd2 * inwin) * (npt - 1)
  let nrst = mean(rd2 * inrst) * (npt - 1)
  let w1s = w1
  let w0s = w0
  let iavg = -1e3
  meas tran iavg avg i(vm) from=$&w0s to=$&w1s > /dev/null
  let d2max = -1e3
  meas tran d2max max v(d2) from=$&w0s to=$&w1s > /dev/null
  let d2min = -1e3
  meas tran d2min min v(d2) from=$&w0s to=$&w1s > /dev/null
  if iavg lt -999 or d2max lt -999 or d2min lt -999
    echo "error: a measurement failed at $f"
    quit 1
  end
  let pmw = iavg * vsup * 1e3
  let swing = (d2max - d2min) / vsup * 100
  echo "ck_rises_$f = $&nck"
  echo "d2_rises_$f = $&nd2"
  if nd2 gt 0
    let ratio = nck / nd2
    echo "div_ratio_$f = $&ratio"
  else
    echo "error: no D2 rise in the window at $f"
  end
  echo "d2_rises_in_reset_$f = $&nrst"
  echo "d2_swing_pct_$f = $&swing"
  echo "power_mw_$f = $&pmw"
  unlet iavg d2max d2min
end
* clock at rest: the frequency that the band search would read (two VCO cycles a D2 cycle) from D2's rises between
* 2 ns and 10 ns, and how far it lies from the 5.000 GHz target; a divider at rest reads nothing
alter @vck[pulse] = [ $vsv $vsv 0 2e-11 2e-11 1e-9 2e-9 ]
tran 1p 10n 0 5p
let half = v(vdd)[0]/2
let npt = length(time)
let tt1 = time[1,npt-1]
let inrest = tt1 ge 2e-9
let a00 = v(d2) gt half
let nrest = mean(a00[1,npt-1] * (1 - a00[0,npt-2]) * inrest) * (npt - 1)
if nrest ge 3
  let tfirst = -1
  meas tran tfirst when v(d2)=$&half rise=1 from=2n > /dev/null
  let klast = nrest
  let tlast = -1
  meas tran tlast when v(d2)=$&half rise=$&klast from=2n > /dev/null
  if tfirst lt 0 or tlast le tfirst
    echo "error: the run without a clock has no measurable D2 period"
    quit 1
  end
  let fread = 2 * (nrest - 1) / (tlast - tfirst)
  let fread_ghz = fread / 1e9
  let margin = abs(fread - 5e9) / 5e9 * 100
  echo "free_run_read_ghz = $&fread_ghz"
else
  let margin = 100
end
echo "d2_rises_without_clock = $&nrest"
echo "dead_read_margin_pct = $&margin"
.endc
.end
