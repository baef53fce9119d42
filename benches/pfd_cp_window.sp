* pfd_cp_window bench: the PFD and pump on the loop filter with VCTRL preset at VLO, VMID and VHI
* REF and DIV: 156.25 MHz sources through kit buffers. DIV is in step with REF for cycles 0-3, then its
* edge is offset by +100, -100, +100, -100 ps in cycles 4-7 (positive: DIV lags REF). The net charge into
* the filter (ammeter at the bench's edge) over cycles 2-3 gives q0 a cycle at zero offset; cycles 4 and 6
* against 5 and 7 give the charge slope dQ/dt (the pump current in pulse mode, at the preset VCTRL: the
* alternating offsets keep the filter's mean voltage at the preset). static error = -q0/slope: the offset
* at which the net charge per cycle is zero, positive when DIV must lag REF. The lock detector loads the PFD.
* VCTRL and C1 preset at vfrac*vdd: 0.35, 0.5 and 0.65 (VLO, VMID, VHI: the lock window), one run each
.param vfrac=0.5
VDD vdd 0 {vdd}
VRF ref_s 0 pulse(0 {vdd} 2n 30p 30p 3.17n 6.4n)
VDV div_s 0 pwl(0.000n 0 2.000n 0 2.030n {vdd} 5.170n {vdd} 5.200n 0 8.400n 0 8.430n {vdd} 11.570n {vdd} 11.600n 0 14.800n 0 14.830n {vdd} 17.970n {vdd} 18.000n 0 21.200n 0 21.230n {vdd} 24.370n {vdd} 24.400n 0 27.700n 0 27.730n {vdd} 30.870n {vdd} 30.900n 0 33.900n 0 33.930n {vdd} 37.070n {vdd} 37.100n 0 40.500n 0 40.530n {vdd} 43.670n {vdd} 43.700n 0 46.700n 0 46.730n {vdd} 49.870n {vdd} 49.900n 0 53.200n 0 53.230n {vdd} 56.370n {vdd} 56.400n 0)
xbr ref ref_s vdd 0 sg13g2_buf_2
xbd div div_s vdd 0 sg13g2_buf_2
* DIV gets the same inv_1 load as REF has in the lock detector, so both reach the PFD with the same edge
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
.ic v(vctrl)={vfrac*vdd} v(vf)={vfrac*vdd} v(xlpf.nc)={vfrac*vdd} v(xlpf.n1)={vfrac*vdd} v(xlpf.n2)={vfrac*vdd}
.options method=trap
.tran 1p 52.2n 0 20p
.control
let te = vector(9)
let k = 0
while k < 9
  let te[k] = 2e-9 + k*6.4e-9 - 1.5e-9
  let k = k + 1
end
compose fr values 0.35 0.5 0.65
compose sev values 0 0 0
compose slv values 0 0 0
let k = 0
while k < 3
  let f = fr[k]
  alterparam vfrac = $&f
  reset
  run
    let qi = integ(i(VAM))
    let nt = length(time)
    let tend = time[nt-1]
    if tend < te[8] - 1e-12
      set failed
    else
      let qe = te*0
      let j = 0
      while j < 9
        let tj = te[j]
        let ix = nt - mean(time ge tj)*nt
        let qe[j] = qi[ix]
        let j = j + 1
      end
      let q0 = (qe[4] - qe[2])/2
      let qp = (qe[5] - qe[4] + qe[7] - qe[6])/2
      let qm = (qe[6] - qe[5] + qe[8] - qe[7])/2
      let slope = (qp - qm)/200e-12
      let se = -1e12*q0/slope
      let sl = 1e6*slope
    end
  if $?failed = 0
    let sev[k] = se
    let slv[k] = sl
    let vc = v(vctrl)[0]
    echo "info: preset $&vc V: charge slope $&sl uA, static error $&se ps"
  end
  let k = k + 1
end
if $?failed = 0
  let a = sev[0]
  echo "static_error_vlo_ps = $&a"
  let a = sev[1]
  echo "static_error_vmid_ps = $&a"
  let a = sev[2]
  echo "static_error_vhi_ps = $&a"
  let a = slv[0]
  echo "slope_vlo_ua = $&a"
  let a = slv[1]
  echo "slope_vmid_ua = $&a"
  let a = slv[2]
  echo "slope_vhi_ua = $&a"
  let a = 100*max(abs(slv[0]/slv[1] - 1), abs(slv[2]/slv[1] - 1))
  echo "slope_dev_pct = $&a"
  let a = max(abs(sev[0]), max(abs(sev[1]), abs(sev[2])))
  echo "static_error_window_ps = $&a"
else
  echo "error: a run ended early"
end
.endc
.end
