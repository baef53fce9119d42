* cp bench: Icp for UP and DN at VCTRL = 0.3 V, VMID and vdd-0.3 V (code 01), Icp*R against 9.0 V,
* UP/DN mismatch, leakage into VCTRL with CPEN=0, supply power of the cell at idle.
* IBCP: 20 uA from a PMOS mirror fed by a bench current source (stand-in for the bias cell).
* VMID: rppd ladder from vdd (stand-in for the bias cell's ladder), loaded only by gates here.
* Logic inputs come from kit buffers. VCTRL is held by the bench source VCT, which reads the current.
VDD vdd 0 {vdd}
VDC vddcp 0 {vdd}
IB ibd 0 20u
XMB1 ibd ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMB2 ibcp ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XRM1 vdd vmid 0 rppd w=0.5u l=50u m=1 b=0
XRM2 vmid 0 0 rppd w=0.5u l=50u m=1 b=0
VUP up_s 0 {vdd}
VDN dn_s 0 0
VEN en_s 0 {vdd}
VPR pre_s 0 0
VI1 i1_s 0 0
VI0 i0_s 0 {vdd}
xb1 up up_s vdd 0 sg13g2_buf_1
xb2 upb up vdd 0 sg13g2_inv_1
xb3 dn dn_s vdd 0 sg13g2_buf_1
xb4 dnb dn vdd 0 sg13g2_inv_1
xb5 cpen en_s vdd 0 sg13g2_buf_1
xb6 pre pre_s vdd 0 sg13g2_buf_1
xb7 icp1 i1_s vdd 0 sg13g2_buf_1
xb8 icp0 i0_s vdd 0 sg13g2_buf_1
VCT vctrl 0 0.6
xdut vddcp 0 up upb dn dnb ibcp vmid 0 icp1 icp0 cpen pre vctrl cp
* replica of the filter's R (three units of the lpf cell's resistor) to read R at this corner
XRF1 rf1 rf2 0 rppd w=1u l=23u m=1 b=0
XRF2 rf2 rf3 0 rppd w=1u l=23u m=1 b=0
XRF3 rf3 0 0 rppd w=1u l=23u m=1 b=0
VRF rf1 0 1
.options gmin=1e-15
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
alter VUP dc = 0
alter VDN dc = $vd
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
alter VDN dc = 0
alter VCT dc = $vm
op
let t = -i(VDC)*$vd
set pw = "$&t"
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
let icpr_err_pct = 100*(icpr_v/9.0 - 1)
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
.endc
.end
