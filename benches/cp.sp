* cp bench: DC and switching figures of the pump at the default code ICP<2:0> = 010 (375 uA).
* DC (op): UP and DN currents at VCTRL = 0.3 V, VMID and vdd-0.3 V; Icp*R against the nominal 375 uA x 18 kOhm =
* 6.75 V, R read from a replica of the filter's three rppd units; UP/DN mismatch; leakage into VCTRL with CPEN=0;
* supply power of the cell at idle.
* Switching (tran, VCTRL held at VMID by the bench source VCT, which reads the charge): UP and DN pulses as the PFD
* gives them in lock (both rise together, 200 ps wide), then with UP leading by 100 ps and DN leading by 100 ps,
* twice each (the leading one rises earlier, both fall together). Charge per ps of error = the difference of the
* charge of the +100 and -100 ps cycles over 200 ps, against the DC Icp at VMID (slope_err_pct). PA and NA: the
* largest move of the pump's source nodes from their idle level while the switches turn (pa_step_mv, na_step_mv).
* IBCP: 20 uA from a PMOS mirror fed by a bench current source (stand-in for the bias cell).
* VMID: rppd ladder from vdd (stand-in for the bias cell's ladder), loaded only by gates here.
* Logic inputs come from kit buffers (real edges): UP and DN from buf_4 and their complements from inv_4 after them,
* as the PFD gives them. VCTRL is held by the bench source VCT, which reads the current.
VDD vdd 0 {vdd}
VDC vddcp 0 {vdd}
IB ibd 0 20u
XMB1 ibd ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMB2 ibcp ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XRM1 vdd vmid 0 rppd w=0.5u l=50u m=1 b=0
XRM2 vmid 0 0 rppd w=0.5u l=50u m=1 b=0
* UP and DN: each is a DC level (op) plus a pulse train (tran; zero in op). Cycles of 3 ns from 2 ns: cycle 0 and 1
* both 200 ps, cycles 2 and 4 UP 100 ps early, cycles 3 and 5 DN 100 ps early.
.param vu=1 vd=0
VUP up_s 0 dc {vu*vdd} pwl(0 0 1.9n 0 1.93n {vdd} 2.1n {vdd} 2.13n 0 4.9n 0 4.93n {vdd} 5.1n {vdd} 5.13n 0
+ 7.8n 0 7.83n {vdd} 8.1n {vdd} 8.13n 0 10.9n 0 10.93n {vdd} 11.1n {vdd} 11.13n 0
+ 13.8n 0 13.83n {vdd} 14.1n {vdd} 14.13n 0 16.9n 0 16.93n {vdd} 17.1n {vdd} 17.13n 0)
VDN dn_s 0 dc {vd*vdd} pwl(0 0 1.9n 0 1.93n {vdd} 2.1n {vdd} 2.13n 0 4.9n 0 4.93n {vdd} 5.1n {vdd} 5.13n 0
+ 7.9n 0 7.93n {vdd} 8.1n {vdd} 8.13n 0 10.8n 0 10.83n {vdd} 11.1n {vdd} 11.13n 0
+ 13.9n 0 13.93n {vdd} 14.1n {vdd} 14.13n 0 16.8n 0 16.83n {vdd} 17.1n {vdd} 17.13n 0)
VEN en_s 0 {vdd}
VPR pre_s 0 0
VI2 i2_s 0 0
VI1 i1_s 0 {vdd}
VI0 i0_s 0 0
xb1 up up_s vdd 0 sg13g2_buf_4
xb2 upb up vdd 0 sg13g2_inv_4
xb3 dn dn_s vdd 0 sg13g2_buf_4
xb4 dnb dn vdd 0 sg13g2_inv_4
xb5 cpen en_s vdd 0 sg13g2_buf_1
xb6 pre pre_s vdd 0 sg13g2_buf_1
xb9 icp2 i2_s vdd 0 sg13g2_buf_1
xb7 icp1 i1_s vdd 0 sg13g2_buf_1
xb8 icp0 i0_s vdd 0 sg13g2_buf_1
VCT vctrl 0 0.6
xdut vddcp 0 up upb dn dnb ibcp vmid icp2 icp1 icp0 cpen pre vctrl cp
* replica of the filter's R (three units of the lpf cell's resistor) to read R at this corner
XRF1 rf1 rf2 0 rppd w=1u l=23u m=1 b=0
XRF2 rf2 rf3 0 rppd w=1u l=23u m=1 b=0
XRF3 rf3 0 0 rppd w=1u l=23u m=1 b=0
VRF rf1 0 1
.options gmin=1e-15 method=trap
.control
op
let vd = v(vdd)
set vd = "$&vd"
let vm = v(vmid)
set vm = "$&vm"
let rf = 1/(-i(VRF))
set rf = "$&rf"
let vlo = 0.3
set vlo = "$&vlo"
let vhi = vd - 0.3
set vhi = "$&vhi"
echo "info: vdd $&vd vmid $&vm r $&rf"
* UP only
alter VCT dc = $vlo
op
let t = i(VCT)
set iu_lo = "$&t"
alter VCT dc = $vm
op
let t = i(VCT)
set iu_mid = "$&t"
alter VCT dc = $vhi
op
let t = i(VCT)
set iu_hi = "$&t"
* DN only
alterparam vu = 0
alterparam vd = 1
reset
alter VCT dc = $vlo
op
let t = -i(VCT)
set id_lo = "$&t"
alter VCT dc = $vm
op
let t = -i(VCT)
set id_mid = "$&t"
alter VCT dc = $vhi
op
let t = -i(VCT)
set id_hi = "$&t"
* idle (both off), power of the cell
alterparam vd = 0
reset
alter VCT dc = $vm
op
let t = -i(VDC)*$vd
set pw = "$&t"
* switching at VMID: UP and DN pulse trains (their DC levels are 0 now)
tran 1p 19n 0 2p
let nt = length(time)
let tend = time[nt-1]
if tend < 18.9e-9
  echo "error: the switching run ended early"
  set failed
else
  let qi = integ(i(VCT))
  compose tq values 4.5e-9 7.5e-9 10.5e-9 13.5e-9 16.5e-9 19e-9
  let qe = tq*0
  let j = 0
  while j < 6
    let tj = tq[j]
    let ix = nt - mean(time ge tj)*nt - 1
    let qe[j] = qi[ix]
    let j = j + 1
  end
* the charge that the pump delivers into VCTRL is the integral of i(VCT) (current into the source's + node)
  let qz = qe[1] - qe[0]
  let qp = ((qe[2] - qe[1]) + (qe[4] - qe[3]))/2
  let qm = ((qe[3] - qe[2]) + (qe[5] - qe[4]))/2
  let slope = (qp - qm)/200e-12
  meas tran pa0 avg v(xdut.pa) from=1.4n to=1.8n
  meas tran pamax max v(xdut.pa) from=1.8n to=18n
  meas tran pamin min v(xdut.pa) from=1.8n to=18n
  meas tran na0 avg v(xdut.na) from=1.4n to=1.8n
  meas tran namax max v(xdut.na) from=1.8n to=18n
  meas tran namin min v(xdut.na) from=1.8n to=18n
  let t = 1e15*qz
  set qz_fc = "$&t"
  let t = slope*1e6
  set slope_ua = "$&t"
  let t = 1000*max(pamax - pa0, pa0 - pamin)
  set pa_mv = "$&t"
  let t = 1000*max(namax - na0, na0 - namin)
  set na_mv = "$&t"
end
* leakage with CPEN = 0
alter VEN dc = 0
alter VCT dc = $vlo
op
let t = abs(i(VCT))
set lk_lo = "$&t"
alter VCT dc = $vm
op
let t = abs(i(VCT))
set lk_mid = "$&t"
alter VCT dc = $vhi
op
let t = abs(i(VCT))
set lk_hi = "$&t"
let mm_lo = 200*abs({$iu_lo}-{$id_lo})/({$iu_lo}+{$id_lo})
let mm_mid = 200*abs({$iu_mid}-{$id_mid})/({$iu_mid}+{$id_mid})
let mm_hi = 200*abs({$iu_hi}-{$id_hi})/({$iu_hi}+{$id_hi})
compose mmv values $&mm_lo $&mm_mid $&mm_hi
let mismatch_pct = vecmax(mmv)
let icp_ua = 0.5*({$iu_mid}+{$id_mid})*1e6
let icpr_v = icp_ua*1e-6*{$rf}
let icpr_err_pct = 100*(icpr_v/6.75 - 1)
compose lkv values $lk_lo $lk_mid $lk_hi
let leak_na = 1e9*vecmax(lkv)
let power_mw = {$pw}*1e3
let a = {$iu_lo}*1e6
echo "icp_up_lo_ua = $&a"
let a = {$iu_mid}*1e6
echo "icp_up_mid_ua = $&a"
let a = {$iu_hi}*1e6
echo "icp_up_hi_ua = $&a"
let a = {$id_lo}*1e6
echo "icp_dn_lo_ua = $&a"
let a = {$id_mid}*1e6
echo "icp_dn_mid_ua = $&a"
let a = {$id_hi}*1e6
echo "icp_dn_hi_ua = $&a"
echo "icp_ua = $&icp_ua"
echo "icpr_v = $&icpr_v"
echo "icpr_err_pct = $&icpr_err_pct"
echo "mismatch_pct = $&mismatch_pct"
echo "leak_na = $&leak_na"
echo "power_mw = $&power_mw"
if $?failed = 0
  echo "info: charge of a cycle at zero error $qz_fc fC"
  echo "slope_ua = $slope_ua"
  let slope_err_pct = 100*($slope_ua/icp_ua - 1)
  echo "slope_err_pct = $&slope_err_pct"
  echo "pa_step_mv = $pa_mv"
  echo "na_step_mv = $na_mv"
end
.endc
.end
