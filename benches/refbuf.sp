refbuf bench: 0.4 Vpp and 1.2 Vpp sines and a 1.2 V square from 50 ohm; REFCK edges and duty, CLKSYS frequency, power
* Three receivers (a, b, c) run side by side, each with its own supply for its power figure; a fourth (d)
* has ENA low and shows that REFCK stays low. Each REFIN is a pad: the source's 50 ohm, then the pad and
* ESD capacitance (200 fF estimate, cap_cpara). REFCK is loaded by the PFD's and the lock detector's REF
* flip-flops (two kit dfrbp_1 clock pins); CLKSYS by four flip-flop clocks of the logic and 20 fF of clock wire.
* Run length: the operating point holds each source at its value at time 0, and the coupling capacitor then
* settles to the signal's mean through the 52 kOhm feedback resistor. The squares (c, d) sit at their mean,
* vdd/2, until their first edge at 1 ns, so their coupling capacitor starts settled (from 0 V, as a pulse starts,
* it had not settled by 130 ns: the duty still moved 0.03 % a cycle and the CLKSYS period 0.4 ps a period
* there). The sines start at their mean and settle by rectification alone, with a time constant of about 18 ns
* (at tt): their duty moves up to 0.2 % a cycle before 25 ns and under 0.02 % a cycle from 58 ns on; the CLKSYS
* period's deviation halves every period, 0.03 % at 35 ns, 0.006-0.007 % at 60 ns and 0.0015-0.003 % at 90 ns;
* their power moves under 0.05 % from 40 ns on. So every figure is read from 60 ns on (the settling the receiver
* was drawn for): one REF cycle for the edges and duty, one CLKSYS period (two REF cycles) for the power and the
* CLKSYS frequency, 20 ns in all.
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
* chip-level ENA and PORB from kit inverters: ENA high from the start, PORB released at 20 ns
VENB enab 0 0
XENA ena enab vdd 0 sg13g2_inv_1
VPORN porn 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
XPOR porb porn vdd 0 sg13g2_inv_1
VOFF enaoff 0 0
* sources: open-circuit amplitudes as named; 50 ohm source resistance; pad capacitance
VSA sa 0 sin(0.6 0.2 156.25meg)
RSA sa pa 50
XCPA pa 0 cparasitic C=200f
VSB sb 0 sin(0.6 0.6 156.25meg)
RSB sb pb 50
XCPB pb 0 cparasitic C=200f
* the square: vdd/2 until its first edge, then 0 to vdd with 100 ps edges, 3.1 ns high, period 6.4 ns
VSC sc 0 pwl(0 {vdd/2} 1n {vdd/2} 1.1n {vdd} 4.2n {vdd} 4.3n 0 7.4n 0 7.5n {vdd}) r=1.1n
RSC sc pc 50
XCPC pc 0 cparasitic C=200f
VSD sd 0 pwl(0 {vdd/2} 1n {vdd/2} 1.1n {vdd} 4.2n {vdd} 4.3n 0 7.4n 0 7.5n {vdd}) r=1.1n
RSD sd pd 50
XCPD pd 0 cparasitic C=200f
XA vdda 0 pa refa clka ena porb refbuf
XB vddb 0 pb refb clkb ena porb refbuf
XC vddc 0 pc refc clkc ena porb refbuf
XD vddd 0 pd refd clkd enaoff porb refbuf
* loads: Q Q_N CLK D RESET_B VDD VSS
XLA1 qa1 qna1 refa 0 vdd vdd 0 sg13g2_dfrbp_1
XLA2 qa2 qna2 refa 0 vdd vdd 0 sg13g2_dfrbp_1
XLB1 qb1 qnb1 refb 0 vdd vdd 0 sg13g2_dfrbp_1
XLB2 qb2 qnb2 refb 0 vdd vdd 0 sg13g2_dfrbp_1
XLC1 qc1 qnc1 refc 0 vdd vdd 0 sg13g2_dfrbp_1
XLC2 qc2 qnc2 refc 0 vdd vdd 0 sg13g2_dfrbp_1
XLD1 qd1 qnd1 refd 0 vdd vdd 0 sg13g2_dfrbp_1
XLD2 qd2 qnd2 refd 0 vdd vdd 0 sg13g2_dfrbp_1
XKA1 ka1 kna1 clka 0 vdd vdd 0 sg13g2_dfrbp_1
XKA2 ka2 kna2 clka 0 vdd vdd 0 sg13g2_dfrbp_1
XKA3 ka3 kna3 clka 0 vdd vdd 0 sg13g2_dfrbp_1
XKA4 ka4 kna4 clka 0 vdd vdd 0 sg13g2_dfrbp_1
XWA clka 0 cparasitic C=20f
XKB1 kb1 knb1 clkb 0 vdd vdd 0 sg13g2_dfrbp_1
XKB2 kb2 knb2 clkb 0 vdd vdd 0 sg13g2_dfrbp_1
XKB3 kb3 knb3 clkb 0 vdd vdd 0 sg13g2_dfrbp_1
XKB4 kb4 knb4 clkb 0 vdd vdd 0 sg13g2_dfrbp_1
XWB clkb 0 cparasitic C=20f
XKC1 kc1 knc1 clkc 0 vdd vdd 0 sg13g2_dfrbp_1
XKC2 kc2 knc2 clkc 0 vdd vdd 0 sg13g2_dfrbp_1
XKC3 kc3 knc3 clkc 0 vdd vdd 0 sg13g2_dfrbp_1
XKC4 kc4 knc4 clkc 0 vdd vdd 0 sg13g2_dfrbp_1
XWC clkc 0 cparasitic C=20f
.options method=trap
* 50 steps a CLKSYS cycle would be 256 ps; 10 ps keeps the 10-90 % edges resolved
.tran 1p 80n 0 10p
.control
run
let vd = v(vdd)[0]
let half = vd/2
let lo = 0.1*vd
let hi = 0.9*vd
* everything is measured from 60 ns on; CLKSYS period: from its first crossing to its third (either edge), so it
* lies within 20 ns; power over one CLKSYS period (the same to 0.02 % as over three)
meas tran r1_a when v(refa)=$&half rise=1 td=60n
meas tran r2_a when v(refa)=$&half rise=2 td=60n
meas tran f1_a when v(refa)=$&half fall=1 td=$&r1_a
meas tran rl_a when v(refa)=$&lo rise=1 td=$&f1_a
meas tran rh_a when v(refa)=$&hi rise=1 td=$&rl_a
meas tran fh_a when v(refa)=$&hi fall=1 td=$&r1_a
meas tran fl_a when v(refa)=$&lo fall=1 td=$&fh_a
meas tran c1_a when v(clka)=$&half cross=1 td=60n
meas tran c2_a when v(clka)=$&half cross=3 td=60n
meas tran id_a avg i(vdda) from=60n to=72.8n
meas tran r1_b when v(refb)=$&half rise=1 td=60n
meas tran r2_b when v(refb)=$&half rise=2 td=60n
meas tran f1_b when v(refb)=$&half fall=1 td=$&r1_b
meas tran rl_b when v(refb)=$&lo rise=1 td=$&f1_b
meas tran rh_b when v(refb)=$&hi rise=1 td=$&rl_b
meas tran fh_b when v(refb)=$&hi fall=1 td=$&r1_b
meas tran fl_b when v(refb)=$&lo fall=1 td=$&fh_b
meas tran c1_b when v(clkb)=$&half cross=1 td=60n
meas tran c2_b when v(clkb)=$&half cross=3 td=60n
meas tran id_b avg i(vddb) from=60n to=72.8n
meas tran r1_c when v(refc)=$&half rise=1 td=60n
meas tran r2_c when v(refc)=$&half rise=2 td=60n
meas tran f1_c when v(refc)=$&half fall=1 td=$&r1_c
meas tran rl_c when v(refc)=$&lo rise=1 td=$&f1_c
meas tran rh_c when v(refc)=$&hi rise=1 td=$&rl_c
meas tran fh_c when v(refc)=$&hi fall=1 td=$&r1_c
meas tran fl_c when v(refc)=$&lo fall=1 td=$&fh_c
meas tran c1_c when v(clkc)=$&half cross=1 td=60n
meas tran c2_c when v(clkc)=$&half cross=3 td=60n
meas tran id_c avg i(vddc) from=60n to=72.8n
* a failed meas leaves no vector, and a test on a missing vector is false: so each test names success
if length(rl_a) > 0 and length(rh_a) > 0 and length(fh_a) > 0 and length(fl_a) > 0 and length(r1_a) > 0 and length(r2_a) > 0 and length(f1_a) > 0 and length(c1_a) > 0 and length(c2_a) > 0 and length(id_a) > 0
else
  echo "refbuf bench: a measurement failed in case a (0.4 Vpp sine)"
  quit 1
end
if length(rl_b) > 0 and length(rh_b) > 0 and length(fh_b) > 0 and length(fl_b) > 0 and length(r1_b) > 0 and length(r2_b) > 0 and length(f1_b) > 0 and length(c1_b) > 0 and length(c2_b) > 0 and length(id_b) > 0
else
  echo "refbuf bench: a measurement failed in case b (1.2 Vpp sine)"
  quit 1
end
if length(rl_c) > 0 and length(rh_c) > 0 and length(fh_c) > 0 and length(fl_c) > 0 and length(r1_c) > 0 and length(r2_c) > 0 and length(f1_c) > 0 and length(c1_c) > 0 and length(c2_c) > 0 and length(id_c) > 0
else
  echo "refbuf bench: a measurement failed in case c (1.2 V square)"
  quit 1
end
meas tran refd_max max v(refd) from=60n to=80n
if length(refd_max) > 0
else
  echo "refbuf bench: a measurement failed in case d (ENA low)"
  quit 1
end
let sine04_rise_ps = (rh_a - rl_a)*1e12
let sine04_fall_ps = (fl_a - fh_a)*1e12
let hi_a = f1_a - r1_a
let sine04_duty_pct = 100*hi_a/(r2_a - r1_a)
let sine04_clksys_mhz = 1/(c2_a - c1_a)/1e6
let sine04_power_mw = -id_a*vd*1e3
let sine12_rise_ps = (rh_b - rl_b)*1e12
let sine12_fall_ps = (fl_b - fh_b)*1e12
let hi_b = f1_b - r1_b
let sine12_duty_pct = 100*hi_b/(r2_b - r1_b)
let sine12_clksys_mhz = 1/(c2_b - c1_b)/1e6
let sine12_power_mw = -id_b*vd*1e3
let square_rise_ps = (rh_c - rl_c)*1e12
let square_fall_ps = (fl_c - fh_c)*1e12
let hi_c = f1_c - r1_c
let square_duty_pct = 100*hi_c/(r2_c - r1_c)
let square_clksys_mhz = 1/(c2_c - c1_c)/1e6
let square_power_mw = -id_c*vd*1e3
let off_refck_max_mv = refd_max*1e3
echo "sine04_rise_ps = $&sine04_rise_ps"
echo "sine04_fall_ps = $&sine04_fall_ps"
echo "sine04_duty_pct = $&sine04_duty_pct"
echo "sine04_clksys_mhz = $&sine04_clksys_mhz"
echo "sine04_power_mw = $&sine04_power_mw"
echo "sine12_rise_ps = $&sine12_rise_ps"
echo "sine12_fall_ps = $&sine12_fall_ps"
echo "sine12_duty_pct = $&sine12_duty_pct"
echo "sine12_clksys_mhz = $&sine12_clksys_mhz"
echo "sine12_power_mw = $&sine12_power_mw"
echo "square_rise_ps = $&square_rise_ps"
echo "square_fall_ps = $&square_fall_ps"
echo "square_duty_pct = $&square_duty_pct"
echo "square_clksys_mhz = $&square_clksys_mhz"
echo "square_power_mw = $&square_power_mw"
echo "off_refck_max_mv = $&off_refck_max_mv"
* worst cases over the three inputs
let edge_max_ps = sine04_rise_ps
foreach e sine04_fall_ps sine12_rise_ps sine12_fall_ps square_rise_ps square_fall_ps
  if $e gt edge_max_ps
    let edge_max_ps = $e
  end
end
let power_max_mw = sine04_power_mw
foreach e sine12_power_mw square_power_mw
  if $e gt power_max_mw
    let power_max_mw = $e
  end
end
let duty_err_max_pct = abs(sine04_duty_pct - 50)
foreach e sine12_duty_pct square_duty_pct
  if abs($e - 50) gt duty_err_max_pct
    let duty_err_max_pct = abs($e - 50)
  end
end
let clksys_err_max_pct = 100*abs(sine04_clksys_mhz/78.125 - 1)
foreach e sine12_clksys_mhz square_clksys_mhz
  if 100*abs($e/78.125 - 1) gt clksys_err_max_pct
    let clksys_err_max_pct = 100*abs($e/78.125 - 1)
  end
end
echo "edge_max_ps = $&edge_max_ps"
echo "power_max_mw = $&power_max_mw"
echo "duty_err_max_pct = $&duty_err_max_pct"
echo "clksys_err_max_pct = $&clksys_err_max_pct"
.endc
.end
