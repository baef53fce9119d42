* vco_fine: slew of one fine cell's control, and the fine step of the oscillator at VMID
VDD vdd 0 {vdd}
* bias: the bias cell's own IBVCO; its other outputs into the diode loads of the blocks they feed
VENA ena 0 {vdd}
XBIAS vdd 0 ena ibcp ibvco ibbuf ibcmp vlo vmid vhi bias
XLCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
XLBUF ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=1u m=5
XLCMP ibcmp ibcmp 0 0 sg13_lv_nmos w=2u l=1u m=1
* VCOEN a source level, high for part 2; the kick stands in for the noise that starts a real oscillator
VEN vcoen 0 0
IKICK 0 outp PULSE(0 2m 0.5n 20p 20p 100p 1)
VC vctrl 0 {0.5*vdd}
VFB3 fb3 0 0
* CB = 01111, FB = 000 FB3 111
XVCO vdd 0 outp outn vctrl 0 vdd vdd vdd vdd 0 0 0 fb3 vdd vdd vdd ibvco vcoen ct vco
XL outp outn ct 0 coil
* next stage: the output buffer's input, <= 30 fF a side
XLP outp 0 cparasitic C=30f
XLN outn 0 cparasitic C=30f
* part 1: one fine cell alone, its tank ports at VDD, FB from a kit buffer
VFBI fbin 0 PULSE(0 {vdd} 1u 1n 1n 14u 60u)
XBF fbt fbin vdd 0 sg13g2_buf_1
XFT vdd 0 vdd vdd fbt vco_fine
.options method=trap
.csparam vddc={vdd}
.control
set ok = 1
* part 1: slew, 100 ns steps (the slowest node moves over microseconds; 20 ns steps gave the same slews within
* 0.01 %). The truncation-error control is relaxed for this run only: the idle oscillator's varactors, whose gates
* sit on 84 kohm, otherwise held the step at 0.2 ns and the run at about 20 minutes
option trtol=1000
tran 100n 28u 0 100n
option trtol=7
let v90 = 0.9*vddc
let v10 = 0.1*vddc
let tf90 = -1
meas tran tf90 when v(xft.s)=$&v90 fall=1
let tf10 = -1
meas tran tf10 when v(xft.s)=$&v10 fall=1
let tr10 = -1
meas tran tr10 when v(xft.s)=$&v10 rise=1
let tr90 = -1
meas tran tr90 when v(xft.s)=$&v90 rise=1
if tf90 < 0 or tf10 < 0 or tr10 < 0 or tr90 < 0
  set ok = 0
else
  let slew_fall = (tf10-tf90)*1e6
  let slew_rise = (tr90-tr10)*1e6
  let slew_min = slew_fall
  if slew_rise < slew_min
    let slew_min = slew_rise
  end
  set r_fall = "$&slew_fall"
  set r_rise = "$&slew_rise"
  set r_min = "$&slew_min"

end
* part 2: the fine step at VMID; max step 4 ps (1/50 of a 5 GHz cycle); 12 cycles from 5 ns, read only once
* the amplitude over 5..6.5 ns is within 2 % of that over 6.5..8 ns (24 cycles from 12 ns gave a step 0.01 MHz
* larger at each corner)
alter ven dc = $&vddc
foreach k 0 1
  let lvl = $k*vddc
  alter vfb3 dc = $&lvl
  tran 4p 8n 0 4p
  let vd = v(outp)-v(outn)
  let pp1 = -1
  meas tran pp1 pp vd from=5n to=6.5n
  let pp2 = -1
  meas tran pp2 pp vd from=6.5n to=8n
  let ta = -1
  meas tran ta when vd=0 rise=1 from=5n
  let tb = -1
  meas tran tb when vd=0 rise=13 from=5n
  if ta < 0 or tb < 0 or pp1 <= 0 or pp2 <= 0
    set ok = 0
  else
    let drift = abs(pp1-pp2)/pp2
    if drift > 0.02
      set ok = 0
    end
    let fnow = 12/(tb-ta)
    set f$k = "$&fnow"
  end
end
if $ok = 1
  let f0 = $f0/1e9
  let f1 = $f1/1e9
  let step = ($f0 - $f1)/1e6
  echo "fine_slew_fall_us = $r_fall"
  echo "fine_slew_rise_us = $r_rise"
  echo "fine_slew_min_us = $r_min"
  echo "f_fb_mid_ghz = $&f0"
  echo "f_fb_mid_plus1_ghz = $&f1"
  echo "fine_step_mhz = $&step"
else
  echo "vco_fine bench: a measurement failed; no figures printed"
end
.endc
.end
