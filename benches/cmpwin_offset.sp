cmpwin_offset bench: input offsets of the two window comparators from slow ramps (the mismatch run at typical)
* Two windows, each on the loop filter as in the loop (C2 0.8 pF shunt, 18 kOhm rppd in series with C1 30 pF),
* fed through 1 kOhm by a ramp of 2 mV a CMPCK period from 20 mV inside its threshold: upwards across VHI (ABOVE)
* and downwards across VLO (BELOW). The offset is the comparator's own input difference (after its RC isolation) at
* the first decision that flips. VHI and VLO come from the ladder's tap (Thevenin ~55 kOhm, rppd).
* CMPCK: a 12.8 ns high pulse every 16 CLKSYS cycles (204.8 ns), from a kit inverter.
VDD vdd 0 {vdd}
VLOS los 0 {0.35*vdd}
VHIS his 0 {0.65*vdd}
XRLO los vlo 0 rppd w=0.5e-6 l=105e-6 m=1 b=0
XRHI his vhi 0 rppd w=0.5e-6 l=105e-6 m=1 b=0
VCKN ckn 0 pulse({vdd} 0 100n 50p 50p 12.8n 204.8n)
XCKD cmpck ckn vdd 0 sg13g2_inv_1
.subckt vctrl_filter vc vss
XC2 vc vss cap_cmim w=23e-6 l=23e-6 m=1
XR vc mid vss rppd w=1e-6 l=69e-6 m=1 b=0
XC1 mid vss cap_cmim w=141e-6 l=141e-6 m=1
.ends vctrl_filter
* ramps: 2 mV per 204.8 ns over +-20 mV (room for 3 sigma of mismatch), from 0.3 us
VRH srh 0 pwl(0 {0.65*vdd-20m} 0.3u {0.65*vdd-20m} 4.396u {0.65*vdd+20m})
VRL srl 0 pwl(0 {0.35*vdd+20m} 0.3u {0.35*vdd+20m} 4.396u {0.35*vdd-20m})
RRH srh vcrh 1k
RRL srl vcrl 1k
XFRH vcrh 0 vctrl_filter
XFRL vcrl 0 vctrl_filter
XRH vdd 0 vcrh cmpck vlo vhi arh brh cmpwin
XRL vdd 0 vcrl cmpck vlo vhi arl brl cmpwin
* loads: one kit gate input on each output
XL1 nl1 arh vdd 0 sg13g2_inv_1
XL2 nl2 brh vdd 0 sg13g2_inv_1
XL3 nl3 arl vdd 0 sg13g2_inv_1
XL4 nl4 brl vdd 0 sg13g2_inv_1
.options method=trap
* max step 4 ns: the solver takes its own short steps at each CMPCK edge
.tran 1n 4.5u 0 4n
.control
run
let vd = v(vdd)[0]
let half = vd/2
meas tran t_ah when v(arh)=$&half rise=1 td=0.3u
meas tran t_bl when v(brl)=$&half rise=1 td=0.3u
if length(t_ah) = 0 or length(t_bl) = 0
  echo "cmpwin_offset bench: a ramp did not flip its comparator within +-20 mV"
  quit 1
end
* both inputs 1 ns before the CMPCK edge that made the flip (the kick of the decision comes after it)
let e_ah = 100n + floor((t_ah - 100n)/204.8n)*204.8n - 1n
let e_bl = 100n + floor((t_bl - 100n)/204.8n)*204.8n - 1n
meas tran d_ah find v(xrh.vca) at=$&e_ah
meas tran r_ah find v(xrh.vha) at=$&e_ah
meas tran d_bl find v(xrl.vcb) at=$&e_bl
meas tran r_bl find v(xrl.vlb) at=$&e_bl
if length(d_ah) = 0 or length(r_ah) = 0 or length(d_bl) = 0 or length(r_bl) = 0
  echo "cmpwin_offset bench: an offset could not be read"
  quit 1
end
* the flipping decision saw between 0 and 2 mV more than the offset: take the middle
let offset_hi_mv = (d_ah - r_ah)*1e3 - 1
let offset_lo_mv = (r_bl - d_bl)*1e3 - 1
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
.endc
.end
