cmpwin bench: decisions at VHI +- 5 mV and VLO +- 5 mV, offsets by slow ramps, kickback on the filter node, power
* Six comparator windows run side by side. VCTRL of each sits on the loop filter as in the loop:
* C2 0.8 pF shunt, 18 kOhm (rppd) in series with C1 30 pF (cap_cmim). Four windows (hp, hm, lp, lm)
* hold VCTRL at VHI+5 mV, VHI-5 mV, VLO+5 mV, VLO-5 mV; their filters are set by a source behind 10 MOhm,
* the tri-stated pump's stand-in, so every kick stays on the filter node and is measured there.
* Two windows (rh, rl) get slow ramps, 1 mV per CMPCK period, through 1 kOhm: across VHI upwards and
* across VLO downwards; the offset is the comparator's own input difference (after its RC isolation)
* at the first decision that flips. VHI and VLO come from the ladder's tap (Thevenin ~55 kOhm, rppd).
* CMPCK: a 12.8 ns high pulse every 16 CLKSYS cycles (204.8 ns), from a kit inverter.
* ABOVE and BELOW each drive one kit gate input (the logic's synchroniser).
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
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
VHP shp 0 {0.65*vdd+5m}
VHM shm 0 {0.65*vdd-5m}
VLP slp 0 {0.35*vdd+5m}
VLM slm 0 {0.35*vdd-5m}
RHP shp vchp 10meg
RHM shm vchm 10meg
RLP slp vclp 10meg
RLM slm vclm 10meg
XFHP vchp 0 vctrl_filter
XFHM vchm 0 vctrl_filter
XFLP vclp 0 vctrl_filter
XFLM vclm 0 vctrl_filter
XHP vddp 0 vchp cmpck vlo vhi ahp bhp cmpwin
XHM vdd 0 vchm cmpck vlo vhi ahm bhm cmpwin
XLP vdd 0 vclp cmpck vlo vhi alp blp cmpwin
XLM vdd 0 vclm cmpck vlo vhi alm blm cmpwin
* ramps: 1 mV per 204.8 ns from 16 mV on the inner side of each threshold (room for mismatch), start after 1 us
VRH srh 0 pwl(0 {0.65*vdd-16m} 1u {0.65*vdd-16m} 7.5536u {0.65*vdd+16m})
VRL srl 0 pwl(0 {0.35*vdd+16m} 1u {0.35*vdd+16m} 7.5536u {0.35*vdd-16m})
RRH srh vcrh 1k
RRL srl vcrl 1k
XFRH vcrh 0 vctrl_filter
XFRL vcrl 0 vctrl_filter
XRH vdd 0 vcrh cmpck vlo vhi arh brh cmpwin
XRL vdd 0 vcrl cmpck vlo vhi arl brl cmpwin
* loads: one kit gate input on each output
XL1 nl1 ahp vdd 0 sg13g2_inv_1
XL2 nl2 bhp vdd 0 sg13g2_inv_1
XL3 nl3 ahm vdd 0 sg13g2_inv_1
XL4 nl4 bhm vdd 0 sg13g2_inv_1
XL5 nl5 alp vdd 0 sg13g2_inv_1
XL6 nl6 blp vdd 0 sg13g2_inv_1
XL7 nl7 alm vdd 0 sg13g2_inv_1
XL8 nl8 blm vdd 0 sg13g2_inv_1
XL9 nl9 arh vdd 0 sg13g2_inv_1
XL10 nl10 brh vdd 0 sg13g2_inv_1
XL11 nl11 arl vdd 0 sg13g2_inv_1
XL12 nl12 brl vdd 0 sg13g2_inv_1
.options method=trap
* max step 4 ns: the solver takes its own short steps at each CMPCK edge; between them only the ramps and the
* filters' slow drift move
.tran 1n 8u 0 4n
.control
run
let vd = v(vdd)[0]
let half = vd/2
* decisions: each output's level 5 ns before the 4th CMPCK pulse (after three decisions)
let tdec = 100n + 3*204.8n - 5n
meas tran a_hp find v(ahp) at=$&tdec
meas tran a_hm find v(ahm) at=$&tdec
meas tran b_lp find v(blp) at=$&tdec
meas tran b_lm find v(blm) at=$&tdec
meas tran b_hp find v(bhp) at=$&tdec
meas tran a_lm find v(alm) at=$&tdec
if length(a_hp) = 0 or length(a_hm) = 0 or length(b_lp) = 0 or length(b_lm) = 0 or length(b_hp) = 0 or length(a_lm) = 0
  echo "cmpwin bench: a decision could not be read"
  quit 1
end
let ok = (a_hp gt half) + (a_hm lt half) + (b_lp lt half) + (b_lm gt half) + (b_hp lt half) + (a_lm lt half)
echo "decisions_ok = $&ok"
* offsets: input difference at the first flip of each ramp
meas tran t_ah when v(arh)=$&half rise=1 td=1u
meas tran t_bl when v(brl)=$&half rise=1 td=1u
if length(t_ah) = 0 or length(t_bl) = 0
  echo "cmpwin bench: a ramp did not flip its comparator within +-16 mV"
  quit 1
end
* read both inputs 1 ns before the CMPCK edge that made the flip (the kick of the decision comes after it)
let e_ah = 100n + floor((t_ah - 100n)/204.8n)*204.8n - 1n
let e_bl = 100n + floor((t_bl - 100n)/204.8n)*204.8n - 1n
meas tran d_ah find v(xrh.vca) at=$&e_ah
meas tran r_ah find v(xrh.vha) at=$&e_ah
meas tran d_bl find v(xrl.vcb) at=$&e_bl
meas tran r_bl find v(xrl.vlb) at=$&e_bl
if length(d_ah) = 0 or length(r_ah) = 0 or length(d_bl) = 0 or length(r_bl) = 0
  echo "cmpwin bench: an offset could not be read"
  quit 1
end
* the flipping decision saw between 0 and 1 mV more than the offset: take the middle
let offset_hi_mv = (d_ah - r_ah)*1e3 - 0.5
let offset_lo_mv = (r_bl - d_bl)*1e3 - 0.5
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
* kickback: peak-to-peak of each held filter node over ten decisions
let kmax = 0
foreach n vchp vchm vclp vclm
  meas tran kx_$n max v($n) from=300n to=2.4u
  meas tran kn_$n min v($n) from=300n to=2.4u
end
if length(kx_vchp) = 0 or length(kn_vchp) = 0 or length(kx_vchm) = 0 or length(kn_vchm) = 0
  echo "cmpwin bench: kickback could not be read"
  quit 1
end
if length(kx_vclp) = 0 or length(kn_vclp) = 0 or length(kx_vclm) = 0 or length(kn_vclm) = 0
  echo "cmpwin bench: kickback could not be read"
  quit 1
end
let k1 = kx_vchp - kn_vchp
let k2 = kx_vchm - kn_vchm
let k3 = kx_vclp - kn_vclp
let k4 = kx_vclm - kn_vclm
let kmax = k1
if k2 gt kmax
  let kmax = k2
end
if k3 gt kmax
  let kmax = k3
end
if k4 gt kmax
  let kmax = k4
end
let kickback_mv = kmax*1e3
echo "kickback_mv = $&kickback_mv"
* power of one window over ten CMPCK periods
meas tran ip avg i(vddp) from=300n to=2.348u
if length(ip) = 0
  echo "cmpwin bench: power could not be read"
  quit 1
end
let power_uw = -ip*vd*1e6
echo "power_uw = $&power_uw"
.endc
.end
