* lockdet bench: the lock window from a sweep of the REF-to-DIV offset, with the PFD driving the detector.
* REF and DIV are 156.25 MHz square waves (tanh edges) through kit buffers. DIV's edges are moved from REF's by an
* offset that changes from cycle to cycle (VOFF, in ps as volts): from -136 ps in steps of 6 ps a cycle to -76 ps,
* then 1.5 ps a cycle to -10 ps (where the window's negative edge lies), 5 ps a cycle to +10 ps, 1.5 ps a cycle to
* +76 ps (the positive edge), 6 ps a cycle to +136 ps: 111 reference cycles. The offset that counts is measured at
* the PFD's inputs (DIV edge minus REF edge, positive when REF leads). The PFD's outputs are loaded by the pump
* (code ICP<2:0> = 010, the default; VCTRL held by a bench source) and the detector, as in the loop; INWIN by a kit
* flip-flop of the logic's synchroniser. benches/lockdet_post.py reads the waveforms and prints the window for each
* sign, only from a sweep that found both of its edges.
.param tref=6.4n td=2n
VDD vdd 0 {vdd}
BRF ref_s 0 v = 0.5*{vdd}*(1 + tanh(30*sin(6.283185307179586*(time - {td})/{tref})))
VOFF off 0 pwl(0 -136 {td} -136 {td+10*tref} -76 {td+54*tref} -10 {td+58*tref} 10 {td+102*tref} 76 {td+112*tref} 136)
BDV div_s 0 v = 0.5*{vdd}*(1 + tanh(30*sin(6.283185307179586*(time - {td} - 1e-12*v(off))/{tref})))
xbr ref ref_s vdd 0 sg13g2_buf_2
xbd div div_s vdd 0 sg13g2_buf_2
VRS rst 0 0
xpfd vdd 0 ref div up upb dn dnb rst pfd
xdut vdd 0 up dn ref inwin lockdet
* the pump as the PFD's load: bias stand-ins as in the pump bench
IB ibd 0 20u
XMB1 ibd ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMB2 ibcp ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XRM1 vdd vmid 0 rppd w=0.5u l=50u m=1 b=0
XRM2 vmid 0 0 rppd w=0.5u l=50u m=1 b=0
VCT vctrl 0 0.6
xcp vdd 0 up upb dn dnb ibcp vmid 0 vdd 0 vdd 0 vctrl cp
* INWIN's load: a kit flip-flop input of the logic's synchroniser
xsy q qn ref inwin vdd vdd 0 sg13g2_dfrbp_1
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 728n 0 10p
wrdata lockdet.txt v(ref) v(div) v(inwin) v(vdd)
.endc
.end
