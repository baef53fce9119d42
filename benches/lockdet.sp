* lockdet bench: lock window from a sweep of the REF-to-DIV offset, with the PFD driving the detector
* DIV runs 1 ps a cycle slower than REF: the offset (DIV edge minus REF edge at the PFD, positive when
* REF leads) sweeps from about -76 ps to +74 ps over 151 reference cycles. REF and DIV come from kit buffers; the PFD's
* outputs are loaded by the pump (VCTRL held by a bench source) and the detector, as in the loop.
VDD vdd 0 {vdd}
VRF ref_s 0 pulse(0 {vdd} 2n 30p 30p 3.17n 6.4n)
VDV div_s 0 pulse(0 {vdd} 1.938n 30p 30p 3.17n 6.401n)
xbr ref ref_s vdd 0 sg13g2_buf_2
xbd div div_s vdd 0 sg13g2_buf_2
VRS rst 0 0
xpfd vdd 0 ref div up upb dn dnb rst pfd
xdut vdd 0 up dn ref inwin lockdet
* pump as the PFD's load: bias stand-ins as in the pump bench
IB ibd 0 20u
XMB1 ibd ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMB2 ibcp ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XRM1 vdd vmid 0 rppd w=0.5u l=50u m=1 b=0
XRM2 vmid 0 0 rppd w=0.5u l=50u m=1 b=0
VCT vctrl 0 0.6
xcp vdd 0 up upb dn dnb ibcp vmid 0 0 vdd vdd 0 vctrl cp
* INWIN's load: a kit flip-flop input of the logic's synchroniser
xsy q qn ref inwin vdd vdd 0 sg13g2_dfrbp_1
.options method=trap
.tran 1p 975n 0 100p
.control
run
let half = v(vdd)[0]/2
let tp = 6.4e-9
* offset of cycle k at the PFD's inputs: source offset -62 ps + k ps, corrected by the buffers' difference
meas tran d0 trig v(ref) val=half rise=1 targ v(div) val=half rise=1
let corr = d0 - (-62e-12)
let c_ps = corr*1e12
echo "info: buffer offset correction $&c_ps ps"
* INWIN after the falling REF edge of cycle k holds cycles k-1 and k: the sample is labelled with the
* larger offset of the two (k-1 below zero, k above). The window's edges lie half a step beyond
* the last out-of-window sample below zero and before the first one above zero.
let lastneg = 1
let firstpos = 1
let k = 1
while k < 151
  let tk = 2e-9 + k*tp + 4.9e-9
  meas tran s find v(inwin) at=$&tk
  let o = (-62e-12 + (k-1)*1e-12 + corr)*1e12
  if o gt 0
    let o = o + 1
  end
  if s gt half
    echo "sweep: offset $&o ps INWIN 1"
  else
    echo "sweep: offset $&o ps INWIN 0"
    if o lt 0
      let lastneg = o
    end
    if (o gt 0) and (firstpos eq 1)
      let firstpos = o
    end
  end
  let k = k + 1
end
if (lastneg lt 0) and (firstpos gt 1)
  let window_dn_ps = -lastneg - 0.5
  let window_up_ps = firstpos - 0.5
  echo "window_up_ps = $&window_up_ps"
  echo "window_dn_ps = $&window_dn_ps"
else
  echo "error: the sweep did not reach the window's edges"
end
.endc
.end
