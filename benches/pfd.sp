* pfd bench: reset pulse (UP and DN widths at zero offset), UP/DN path skew from the PFD inputs, RST clears
* a latched UP and the first pair after release gives a normal short pulse
* REF and DIV come from 156.25 MHz sources through kit buffers (real edges and source impedance). REF also feeds
* the lock detector (one inv_1 input); DIV gets the same inv_1 as a load, so both inputs have the same edge and the
* skew rows measure the PFD's own UP and DN paths.
VDD vdd 0 {vdd}
VRS rst_s 0 pwl(0 0 28.6n 0 28.65n {vdd} 42.6n {vdd} 42.65n 0)
VRF ref_s 0 pulse(0 {vdd} 1n 30p 30p 3.17n 6.4n)
VDV div_s 0 pwl(0.000n 0 1.000n 0 1.030n {vdd} 4.170n {vdd} 4.200n 0 7.400n 0 7.430n {vdd} 10.570n {vdd} 10.600n 0 14.100n 0 14.130n {vdd} 17.270n {vdd} 17.300n 0 45.800n 0 45.830n {vdd} 48.970n {vdd} 49.000n 0)
xbr ref ref_s vdd 0 sg13g2_buf_2
xbd div div_s vdd 0 sg13g2_buf_2
xdl ydl div vdd 0 sg13g2_inv_1
xbs rst rst_s vdd 0 sg13g2_buf_1
xdut vdd 0 ref div up upb dn dnb rst pfd
* loads: the pump (VCTRL held by a bench source) and the lock detector, as in the loop
xld vdd 0 up dn ref inwin lockdet
IB ibd 0 20u
XMB1 ibd ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMB2 ibcp ibd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XRM1 vdd vmid 0 rppd w=0.5u l=50u m=1 b=0
XRM2 vmid 0 0 rppd w=0.5u l=50u m=1 b=0
VCT vctrl 0 0.6
* pump at the default code ICP<2:0> = 010, CPEN = 1, PRE = 0
xcp vdd 0 up upb dn dnb ibcp vmid 0 vdd 0 vdd 0 vctrl cp
* the step follows the truncation error (trtol 0.3) up to 100 ps: the widths and skews stay within 0.5 ps of a
* run at 5 ps steps, with a sixth of the time points
.options method=trap trtol=0.3
.tran 1p 47n 0 100p
.control
run
let half = v(vdd)[0]/2
meas tran wup trig v(up) val=half rise=1 td=7n targ v(up) val=half fall=1 td=7n
meas tran wdn trig v(dn) val=half rise=1 td=7n targ v(dn) val=half fall=1 td=7n
meas tran dup trig v(ref) val=half rise=1 td=7n targ v(up) val=half rise=1 td=7n
meas tran ddn trig v(div) val=half rise=1 td=7n targ v(dn) val=half rise=1 td=7n
meas tran fup trig v(ref) val=half rise=1 td=7n targ v(up) val=half fall=1 td=7n
meas tran fdn trig v(div) val=half rise=1 td=7n targ v(dn) val=half fall=1 td=7n
let reset_up_ps = wup*1e12
let reset_dn_ps = wdn*1e12
let skew_rise_ps = (dup-ddn)*1e12
let skew_fall_ps = (fup-fdn)*1e12
* RST: UP latched by unpaired REF edges (DIV stopped) before RST rises at 28.6 ns; RST holds both
* flip-flops reset through REF edges at 33.0 and 39.4 ns; released at 42.6 ns, between reference edges;
* the first REF/DIV pair after release (45.8 ns) must give a normal short pulse.
meas tran ulatch find v(up) at=28.1n
meas tran uhold max v(up) from=29.6n to=45.6n
meas tran dhold max v(dn) from=29.6n to=45.6n
meas tran wup1 trig v(up) val=half rise=1 td=45.6n targ v(up) val=half fall=1 td=45.6n
meas tran wdn1 trig v(dn) val=half rise=1 td=45.6n targ v(dn) val=half fall=1 td=45.6n
let rst_clears = (ulatch gt half) * (uhold lt 0.1*half) * (dhold lt 0.1*half)
let first_pulse_ps = 1e12*wup1
let first_pulse_dn_ps = 1e12*wdn1
echo "rst_clears = $&rst_clears"
echo "first_pulse_ps = $&first_pulse_ps"
echo "first_pulse_dn_ps = $&first_pulse_dn_ps"
echo "reset_up_ps = $&reset_up_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
.endc
.end
