div2 bench: CML divide-by-2 clocked through a kit inverter at 4.2, 5.0 and 6.0 GHz, each loaded by a div16
* Three copies run side by side, one per clock frequency (the band search sweeps the whole VCO range), and a
* fourth with its clock at rest: a CML divider with no clock may run at its own frequency, and the band search must
* not read that as a band at the target.
* Each div2 has its own supply branch (an ammeter from vdd) so its power excludes the buffer and the load.
* Stimuli at the bench's edge only: ideal pulses, each into a kit inverter (real source impedance and edges).
VDD vdd 0 {vdd}

* DIVRST: high (reset held, clock running) until 1.0 ns, then released through a kit buffer
VRST rstin 0 pwl(0 {vdd} 1.0n {vdd} 1.03n 0)
xbr rst rstin vdd 0 sg13g2_buf_4

* clocks: an ideal pulse into a kit inverter (inv_8); it stands in for outbuf's CKDIV branch
VCK42 ck42in 0 pulse(0 {vdd} 0.05n 20p 20p {0.5/4.2e9-20p} {1/4.2e9})
VCK50 ck50in 0 pulse(0 {vdd} 0.05n 20p 20p {0.5/5.0e9-20p} {1/5.0e9})
VCK60 ck60in 0 pulse(0 {vdd} 0.05n 20p 20p {0.5/6.0e9-20p} {1/6.0e9})
xb42 ck42 ck42in vdd 0 sg13g2_inv_8
xb50 ck50 ck50in vdd 0 sg13g2_inv_8
xb60 ck60 ck60in vdd 0 sg13g2_inv_8
* no clock: the kit inverter's input held high
xb00 ck00 vdd vdd 0 sg13g2_inv_8

* devices under test, each on its own ammeter
Vm42 vdd vd42 0
Vm50 vdd vd50 0
Vm60 vdd vd60 0
xd42 vd42 0 ck42 d2_42 rst div2
xd50 vd50 0 ck50 d2_50 rst div2
xd60 vd60 0 ck60 d2_60 rst div2
xd00 vdd 0 ck00 d2_00 rst div2

* loads: the next stage, div16, whose DIV drives a PFD flip-flop's clock pin and CNTCK a logic flip-flop's
xl42 vdd 0 d2_42 div42 cnt42 rst div16
xl50 vdd 0 d2_50 div50 cnt50 rst div16
xl60 vdd 0 d2_60 div60 cnt60 rst div16
xl00 vdd 0 d2_00 div00 cnt00 rst div16
xfa42 qa42 qna42 div42 vdd vdd vdd 0 sg13g2_dfrbp_1
xfa50 qa50 qna50 div50 vdd vdd vdd 0 sg13g2_dfrbp_1
xfa60 qa60 qna60 div60 vdd vdd vdd 0 sg13g2_dfrbp_1
xfb42 qb42 qnb42 cnt42 vdd vdd vdd 0 sg13g2_dfrbp_1
xfb50 qb50 qnb50 cnt50 vdd vdd vdd 0 sg13g2_dfrbp_1
xfb60 qb60 qnb60 cnt60 vdd vdd vdd 0 sg13g2_dfrbp_1

.options method=trap
* max step 3 ps: 55 steps a cycle at 6 GHz; 10 ns leaves 8 ns after the release for the copy without a clock
.tran 1p 10n 0 3p

.control
run
let half = v(vdd)[0]/2
let vsup = v(vdd)[0]
let npt = length(time)
let tt1 = time[1,npt-1]
foreach f 42 50 60
  let fck = $f * 1e8
  let tck = 1/fck
  * window: 16 clock periods from half a period after a source edge, after the release at 1 ns
  let w0 = 0.05e-9 + (floor((2e-9 - 0.05e-9)/tck) + 0.5) * tck
  let w1 = w0 + 16 * tck
  let inwin = (tt1 ge w0) * (tt1 lt w1)
  let inrst = (tt1 ge 0.3e-9) * (tt1 lt 1.0e-9)
  let ack = v(ck$f) gt half
  let ad2 = v(d2_$f) gt half
  let rck = ack[1,npt-1] * (1 - ack[0,npt-2])
  let rd2 = ad2[1,npt-1] * (1 - ad2[0,npt-2])
  let nck = mean(rck * inwin) * (npt - 1)
  let nd2 = mean(rd2 * inwin) * (npt - 1)
  let nrst = mean(rd2 * inrst) * (npt - 1)
  let w1s = w1
  let w0s = w0
  let iavg = -1e3
  meas tran iavg avg i(vm$f) from=$&w0s to=$&w1s > /dev/null
  let d2max = -1e3
  meas tran d2max max v(d2_$f) from=$&w0s to=$&w1s > /dev/null
  let d2min = -1e3
  meas tran d2min min v(d2_$f) from=$&w0s to=$&w1s > /dev/null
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
* the copy without a clock: the frequency that the band search would read (two VCO cycles a D2 cycle) from D2's
* rises between 2 ns and the end, and how far it lies from the 5.000 GHz target; a divider at rest reads nothing
let inrest = tt1 ge 2e-9
let a00 = v(d2_00) gt half
let nrest = mean(a00[1,npt-1] * (1 - a00[0,npt-2]) * inrest) * (npt - 1)
if nrest ge 3
  let tfirst = -1
  meas tran tfirst when v(d2_00)=$&half rise=1 from=2n > /dev/null
  let klast = nrest
  let tlast = -1
  meas tran tlast when v(d2_00)=$&half rise=$&klast from=2n > /dev/null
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
