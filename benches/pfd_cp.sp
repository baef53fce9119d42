* pfd_cp bench: static phase error of the PFD and pump on the loop filter, VCTRL preset at VMID; the charge per
* ps of PFD error against the pump's DC current; the moves of the pump's source nodes PA and NA at the edges.
* REF and DIV: 156.25 MHz sources through kit buffers. REF also feeds the lock detector (one inv_1 input); DIV
* gets the same inv_1 as a load, so both reach the PFD with the same edge. DIV is in step with REF for cycles
* 0-2, then its edge is offset by +100 and -100 ps in cycles 3 and 4 and by +30 and -30 ps in cycles 5 and 6
* (positive: DIV lags REF). The net charge into the filter (ammeter at the bench's edge) in cycle 2 gives q0, the
* charge a cycle at zero offset; cycle 3 against cycle 4 gives the charge slope dQ/dt at +-100 ps (the pump
* current in pulse mode, at the preset VCTRL: the alternating offsets keep the filter's mean voltage at the
* preset). The charge is not linear in the offset (at tt about 1.4x steeper within
* +-10 ps than over +-100 ps), so the static error is found within +-30 ps, not extrapolated with the +-100 ps
* slope: the offset at which the net charge per cycle is zero, on the line through q0 and the charge of the
* +30 ps cycle (q0 < 0) or of the -30 ps cycle (q0 > 0), positive when DIV must lag REF. The lock detector
* loads the PFD.
* Run length: cycles 0 and 1 are the start from the reset; the zero-offset charge moves by 0.1-0.4 fC from
* cycle 0 to 1 and by 0.01-0.16 fC a cycle from cycle 2 on (at tt, nominal and two mismatch samples), a slow
* drift as the filter charges away from the preset at q0 a cycle, so cycle 2 alone is q0 (the cycles after it
* are no more settled, only further from the preset). One +-100 ps pair gives the slope within 0.4 % of two
* pairs (the same three runs).
* DC current Icp for the charge slope: a second copy of the pump in the same deck (the same cell at the same
* corner), its UP and DN held by bench sources, VCTRL held at VMID by a source that reads the current: two
* operating points after the run, UP on and then DN on. The copy is not in the run's circuit: the parameter
* dc_copy picks what the deck builds, the bench (0) or the copy alone with the bench's bias stand-ins (1), and
* the control block re-reads the deck with dc_copy = 1 once the run is measured. In the run the copy's devices
* would be solved at every step for nothing (a third of the run's time). The bench's devices come first in the
* deck as before, so with mismatch they draw the same values; the copy's stand-ins draw their own.
.param dc_copy=0
VDD vdd 0 {vdd}
.if (dc_copy == 0)
VRF ref_s 0 pulse(0 {vdd} 2n 30p 30p 3.17n 6.4n)
VDV div_s 0 pwl(0.000n 0 2.000n 0 2.030n {vdd} 5.170n {vdd} 5.200n 0 8.400n 0 8.430n {vdd} 11.570n {vdd} 11.600n 0 14.800n 0 14.830n {vdd} 17.970n {vdd} 18.000n 0 21.300n 0 21.330n {vdd} 24.470n {vdd} 24.500n 0 27.500n 0 27.530n {vdd} 30.670n {vdd} 30.700n 0 34.030n 0 34.060n {vdd} 37.200n {vdd} 37.230n 0 40.370n 0 40.400n {vdd} 43.540n {vdd} 43.570n 0)
xbr ref ref_s vdd 0 sg13g2_buf_2
xbd div div_s vdd 0 sg13g2_buf_2
xdl ydl div vdd 0 sg13g2_inv_1
* RST (DIVRST) holds the PFD reset for the first nanosecond, so both flip-flops start cleared whatever the
* operating point (with mismatch the flip-flops' DC state is not defined), released 1 ns before the first edge
VRS rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xpfd vdd 0 ref div up upb dn dnb rst pfd
xld vdd 0 up dn ref inwin lockdet
* IBCP: 20 uA from a PMOS mirror fed by a bench current source; VMID: rppd ladder (stand-ins for the bias cell)
IB ibd 0 20u
XMB1 ibd ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMB2 ibcp ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XRM1 vdd vmid 0 rppd w=0.5u l=50u m=1 b=0
XRM2 vmid 0 0 rppd w=0.5u l=50u m=1 b=0
* ICP<2:0> = 010 (375 uA, the default), CPEN = 1, PRE = 0
xcp vdd 0 up upb dn dnb ibcp vmid 0 vdd 0 vdd 0 vctrl cp
* ammeter between the pump and the filter (bench edge): reads the charge
VAM vctrl vf 0
xlpf vf 0 lpf
.ic v(vctrl)={vdd/2} v(vf)={vdd/2} v(xlpf.nc)={vdd/2} v(xlpf.n1)={vdd/2} v(xlpf.n2)={vdd/2}
.else
* the copy for the DC current: the bench's bias stand-ins, and the copy's own 20 uA mirror from them
IB ibd 0 20u
XMB1 ibd ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XRM1 vdd vmid 0 rppd w=0.5u l=50u m=1 b=0
XRM2 vmid 0 0 rppd w=0.5u l=50u m=1 b=0
XMB3 ibcp2 ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
VU2 u2 0 {vdd}
VUB2 ub2 0 0
VD2 d2 0 0
VDB2 db2 0 {vdd}
VC2 vc2 0 {vdd/2}
xcp2 vdd 0 u2 ub2 d2 db2 ibcp2 vmid 0 vdd 0 vdd 0 vc2 cp
.endif
* Time step: set by the trapezoidal rule's truncation error at trtol = 1 (ngspice's default, 7, lets the error
* grow sevenfold), with steps of up to 100 ps where nothing switches. At tt the static error lies within 0.25 ps,
* the charge slope within 0.1 % and PA's and NA's moves within 0.7 mV of a run with steps of at most 5 ps; a cap
* of 20 ps at trtol = 7 left the static error 0.8 ps and PA's and NA's moves 3.7 and 2.4 mV short of it, at
* twice the steps.
.options method=trap trtol=1
.control
tran 1p 45.8n 0 100p
* a run that failed or stopped early leaves no time vector or a short one: the tests below are then false
if length(time) > 1
  let te = vector(8)
  let k = 0
  while k < 8
    let te[k] = 2e-9 + k*6.4e-9 - 1.5e-9
    let k = k + 1
  end
  let nt = length(time)
  let tend = time[nt-1]
  if tend > te[7] - 1e-12
    let qi = integ(i(VAM))
    let qe = te*0
    let j = 0
    while j < 8
      let tj = te[j]
      let ix = nt - mean(time ge tj)*nt
      let qe[j] = qi[ix]
      let j = j + 1
    end
    let q0 = qe[3] - qe[2]
    let qp = qe[4] - qe[3]
    let qm = qe[5] - qe[4]
    let slope = (qp - qm)/200e-12
* charge of the +30 ps (cycle 5) and -30 ps (cycle 6) cycles; the secant on the side where the zero lies
    let q30p = qe[6] - qe[5]
    let q30m = qe[7] - qe[6]
    if q0 > 0
      let sloc = (q0 - q30m)/30e-12
    else
      let sloc = (q30p - q0)/30e-12
    end
    let se = -1e12*q0/sloc
    let slp = 1e6*(q30p - q0)/30e-12
    let slm = 1e6*(q0 - q30m)/30e-12
    let sl = 1e6*slope
    let q0f = q0*1e15
* PA and NA: their idle level just before the zero-offset reference edge of cycle 2 (14.8 ns) against their
* extremes while the switches turn (the first 1.5 ns after the edge)
    meas tran p0 avg v(xcp.pa) from=14.2n to=14.7n
    meas tran p1 max v(xcp.pa) from=14.7n to=16.3n
    meas tran p2 min v(xcp.pa) from=14.7n to=16.3n
    meas tran n0 avg v(xcp.na) from=14.2n to=14.7n
    meas tran n1 max v(xcp.na) from=14.7n to=16.3n
    meas tran n2 min v(xcp.na) from=14.7n to=16.3n
    if length(p0) = 1 and length(p1) = 1 and length(p2) = 1 and length(n0) = 1 and length(n1) = 1 and length(n2) = 1
      let pm = 1000*max(p1 - p0, p0 - p2)
      let nm = 1000*max(n1 - n0, n0 - n2)
      set f_q0 = "$&q0f"
      set f_se = "$&se"
      set f_sl = "$&sl"
      set f_slp = "$&slp"
      set f_slm = "$&slm"
      set f_pa = "$&pm"
      set f_na = "$&nm"
      set run_ok
    end
  end
end
* the copy alone: its DC current at VMID, UP on and then DN on
alterparam dc_copy=1
reset
op
if length(i(VC2)) = 1
  let t = i(VC2)
  set iu = "$&t"
  alter VU2 dc = 0
  alter VUB2 dc = $&v(vdd)
  alter VD2 dc = $&v(vdd)
  alter VDB2 dc = 0
  op
  if length(i(VC2)) = 1
    let t = -i(VC2)
    set id = "$&t"
    set copy_ok
  end
end
if $?run_ok = 0
  echo "error: the run failed or ended early, or a measure of PA or NA failed"
  quit 1
end
if $?copy_ok = 0
  echo "error: an operating point of the pump's copy failed"
  quit 1
end
echo "info: charge a cycle at zero offset $f_q0 fC, charge slope $f_sl uA over +-100 ps, $f_slp uA over 0..+30 ps, $f_slm uA over -30..0 ps"
echo "static_error_ps = $f_se"
echo "slope_ua = $f_sl"
echo "pa_step_mv = $f_pa"
echo "na_step_mv = $f_na"
let icp = 0.5e6*($iu + $id)
echo "info: DC pump current at VMID: UP $iu A, DN $id A"
echo "icp_ua = $&icp"
let a = 100*($f_sl/icp - 1)
echo "slope_err_pct = $&a"
.endc
.end
