* pfd_cp bench: static phase error of the PFD and pump on the loop filter, VCTRL preset at VMID; the charge per
* ps of PFD error against the pump's DC current; the moves of the pump's source nodes PA and NA at the edges.
* REF and DIV: 156.25 MHz sources through kit buffers. REF also feeds the lock detector (one inv_1 input); DIV
* gets the same inv_1 as a load, so both reach the PFD with the same edge. DIV is in step with REF for cycles
* 0-4, then its edge is offset by +100, -100, +100, -100 ps in cycles 5-8 and by +30, -30 ps in cycles 9-10
* (positive: DIV lags REF). The net charge into the filter (ammeter at the bench's edge) over cycles 2-4 gives q0
* a cycle at zero offset; cycles 5 and 7 against 6 and 8 give the charge slope dQ/dt at +-100 ps (the pump
* current in pulse mode, at the preset VCTRL: the alternating offsets keep the filter's mean voltage at the
* preset). The charge is not linear in the offset (at tt about 1.4x steeper within
* +-10 ps than over +-100 ps), so the static error is found within +-30 ps, not extrapolated with the +-100 ps
* slope: the offset at which the net charge per cycle is zero, on the line through q0 and the charge of the
* +30 ps cycle (q0 < 0) or of the -30 ps cycle (q0 > 0), positive when DIV must lag REF. The lock detector
* loads the PFD.
* DC current Icp for the charge slope: a second copy of the pump in the same deck (the same cell at the same
* corner), its UP and DN held by bench sources, VCTRL held at VMID by a source that reads the current: two
* operating points before the run, UP on and then DN on.
VDD vdd 0 {vdd}
VRF ref_s 0 pulse(0 {vdd} 2n 30p 30p 3.17n 6.4n)
VDV div_s 0 pwl(0.000n 0 2.000n 0 2.030n {vdd} 5.170n {vdd} 5.200n 0 8.400n 0 8.430n {vdd} 11.570n {vdd} 11.600n 0 14.800n 0 14.830n {vdd} 17.970n {vdd} 18.000n 0 21.200n 0 21.230n {vdd} 24.370n {vdd} 24.400n 0 27.600n 0 27.630n {vdd} 30.770n {vdd} 30.800n 0 34.100n 0 34.130n {vdd} 37.270n {vdd} 37.300n 0 40.300n 0 40.330n {vdd} 43.470n {vdd} 43.500n 0 46.900n 0 46.930n {vdd} 50.070n {vdd} 50.100n 0 53.100n 0 53.130n {vdd} 56.270n {vdd} 56.300n 0 59.630n 0 59.660n {vdd} 62.770n {vdd} 62.800n 0 65.970n 0 66.000n {vdd} 69.170n {vdd} 69.200n 0 72.400n 0 72.430n {vdd} 75.570n {vdd} 75.600n 0)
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
* the copy for the DC current, with its own 20 uA bias mirror
XMB3 ibcp2 ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
VU2 u2 0 {vdd}
VUB2 ub2 0 0
VD2 d2 0 0
VDB2 db2 0 {vdd}
VC2 vc2 0 {vdd/2}
xcp2 vdd 0 u2 ub2 d2 db2 ibcp2 vmid 0 vdd 0 vdd 0 vc2 cp
.ic v(vctrl)={vdd/2} v(vf)={vdd/2} v(xlpf.nc)={vdd/2} v(xlpf.n1)={vdd/2} v(xlpf.n2)={vdd/2}
.options method=trap
.control
* DC pump current of the copy at VMID: UP on, then DN on; then both off for the run
op
let t = i(VC2)
set iu = "$&t"
alter VU2 dc = 0
alter VUB2 dc = $&v(vdd)
alter VD2 dc = $&v(vdd)
alter VDB2 dc = 0
op
let t = -i(VC2)
set id = "$&t"
alter VD2 dc = 0
alter VDB2 dc = $&v(vdd)
tran 1p 71.4n 0 20p
  let te = vector(12)
  let k = 0
  while k < 12
    let te[k] = 2e-9 + k*6.4e-9 - 1.5e-9
    let k = k + 1
  end
  let qi = integ(i(VAM))
  let nt = length(time)
  let tend = time[nt-1]
  if tend < te[11] - 1e-12
    set failed
  else
    let qe = te*0
    let j = 0
    while j < 12
      let tj = te[j]
      let ix = nt - mean(time ge tj)*nt
      let qe[j] = qi[ix]
      let j = j + 1
    end
    let q0 = (qe[5] - qe[2])/3
    let qp = (qe[6] - qe[5] + qe[8] - qe[7])/2
    let qm = (qe[7] - qe[6] + qe[9] - qe[8])/2
    let slope = (qp - qm)/200e-12
* charge of the +30 ps (cycle 9) and -30 ps (cycle 10) cycles; the secant on the side where the zero lies
    let q30p = qe[10] - qe[9]
    let q30m = qe[11] - qe[10]
    if q0 > 0
      let sloc = (q0 - q30m)/30e-12
    else
      let sloc = (q30p - q0)/30e-12
    end
    let se = -1e12*q0/sloc
    let slp = 1e6*(q30p - q0)/30e-12
    let slm = 1e6*(q0 - q30m)/30e-12
    let sl = 1e6*slope
* PA and NA: their idle level just before each zero-offset reference edge (cycles 2-4, 14.8, 21.2, 27.6 ns)
* against their extremes while the switches turn (the first 1.5 ns after the edge)
    compose tr values 14.8e-9 21.2e-9 27.6e-9
    let pm = 0
    let nm = 0
    let j = 0
    while j < 3
      let ta = tr[j] - 0.6e-9
      let tb = tr[j] - 0.1e-9
      let tc = tr[j] + 1.5e-9
      meas tran p0 avg v(xcp.pa) from=$&ta to=$&tb
      meas tran p1 max v(xcp.pa) from=$&tb to=$&tc
      meas tran p2 min v(xcp.pa) from=$&tb to=$&tc
      meas tran n0 avg v(xcp.na) from=$&ta to=$&tb
      meas tran n1 max v(xcp.na) from=$&tb to=$&tc
      meas tran n2 min v(xcp.na) from=$&tb to=$&tc
      let pm = max(pm, max(p1 - p0, p0 - p2))
      let nm = max(nm, max(n1 - n0, n0 - n2))
      let j = j + 1
    end
  end
if $?failed = 0
  let q0f = q0*1e15
  echo "info: charge a cycle at zero offset $&q0f fC, charge slope $&sl uA over +-100 ps, $&slp uA over 0..+30 ps, $&slm uA over -30..0 ps"
  echo "static_error_ps = $&se"
  echo "slope_ua = $&sl"
  let a = 1000*pm
  echo "pa_step_mv = $&a"
  let a = 1000*nm
  echo "na_step_mv = $&a"
  let icp = 0.5e6*($iu + $id)
  echo "info: DC pump current at VMID: UP $iu A, DN $id A"
  echo "icp_ua = $&icp"
  let a = 100*(sl/icp - 1)
  echo "slope_err_pct = $&a"
else
  echo "error: the run ended early"
end
.endc
.end
