bias bench: output currents into diode loads, ladder taps, start-up after ENA, power
* Loads: each output ends in a diode-connected NMOS to VSS as in the block that it feeds
* (unit 2u/1u per 10 uA, the current density of the blocks' mirror inputs).
* Ammeters (0 V) sit between the cell and each load. ENA comes from a kit inverter (real edge).
VDD vdd 0 {vdd}
VENA enab 0 pulse({vdd} 0 200n 50p 50p 10u 20u)
XDRV ena enab vdd 0 sg13g2_inv_1
XDUT vdd 0 ena ibcp ibvco ibbuf ibcmp vlo vmid vhi bias
VACP ibcp dcp 0
VAVCO ibvco dvco 0
VABUF ibbuf dbuf 0
VACMP ibcmp dcmp 0
XLCP dcp dcp 0 0 sg13_lv_nmos w=2u l=1u m=2
XLVCO dvco dvco 0 0 sg13_lv_nmos w=2u l=1u m=10
XLBUF dbuf dbuf 0 0 sg13_lv_nmos w=2u l=1u m=5
XLCMP dcmp dcmp 0 0 sg13_lv_nmos w=2u l=1u m=1
* the ladder taps are loaded by gates only: one comparator-size gate each
XGLO 0 vlo 0 0 sg13_lv_nmos w=4u l=1u m=2
XGMID 0 vmid 0 0 sg13_lv_nmos w=4u l=1u m=2
XGHI 0 vhi 0 0 sg13_lv_nmos w=4u l=1u m=2
.options method=trap
.tran 1n 3u
.control
run
let half = v(vdd)[0]/2
* off state, before ENA rises
meas tran ioff_a avg i(vdd) from=100n to=190n
meas tran ivco_off avg i(vavco) from=100n to=190n
* settled figures
meas tran icp avg i(vacp) from=2.5u to=3u
meas tran ivco avg i(vavco) from=2.5u to=3u
meas tran ibuf avg i(vabuf) from=2.5u to=3u
meas tran icmp avg i(vacmp) from=2.5u to=3u
meas tran idd avg i(vdd) from=2.5u to=3u
meas tran vlo_v avg v(vlo) from=2.5u to=3u
meas tran vmid_v avg v(vmid) from=2.5u to=3u
meas tran vhi_v avg v(vhi) from=2.5u to=3u
meas tran ten when v(ena)=$&half rise=1
if length(icp) = 0 or length(ivco) = 0 or length(ibuf) = 0 or length(icmp) = 0 or length(ten) = 0 or length(idd) = 0
  echo "bias bench: a measurement failed"
  quit 1
end
let ninety = 0.9*ivco
meas tran tvco when i(vavco)=$&ninety rise=1
if length(tvco) = 0
  echo "bias bench: IBVCO never reached 90 percent"
  quit 1
end
let ibcp_ua = icp*1e6
let ibvco_ua = ivco*1e6
let ibbuf_ua = ibuf*1e6
let ibcmp_ua = icmp*1e6
let vlo_ratio = vlo_v/v(vdd)[0]
let vmid_ratio = vmid_v/v(vdd)[0]
let vhi_ratio = vhi_v/v(vdd)[0]
let start_ns = (tvco - ten)*1e9
let power_mw = -idd*v(vdd)[0]*1e3
let off_ua = -ioff_a*1e6
echo "ibcp_ua = $&ibcp_ua"
echo "ibvco_ua = $&ibvco_ua"
echo "ibbuf_ua = $&ibbuf_ua"
echo "ibcmp_ua = $&ibcmp_ua"
echo "vlo_ratio = $&vlo_ratio"
echo "vmid_ratio = $&vmid_ratio"
echo "vhi_ratio = $&vhi_ratio"
echo "start_ns = $&start_ns"
echo "power_mw = $&power_mw"
echo "off_ua = $&off_ua"
.endc
.end
