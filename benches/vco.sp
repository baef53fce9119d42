* vco: LC oscillator with its coil, loaded as by the output buffer; Kvco over the lock window, start-up and stress
VDD vdd 0 {vdd}

* CURRENT PROBES
* 0 V sources: the core's current from the cell's CT pin into the coil's centre tap, the cell's VDD pin (the
* core's current included: the cell feeds CT), the bias current
VCT ctc ct 0
VVP vdd vddv 0
VGND vss 0 0

* BIAS
VENA ena 0 {vdd}
XBIAS vdd 0 ena ibcp nib ibbuf ibcmp vlo vmid vhi bias
XLCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
XLBUF ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=1u m=5
XLCMP ibcmp ibcmp 0 0 sg13_lv_nmos w=2u l=1u m=1
VIB nib ibvco 0

* CONTROLS
* VCOEN from a kit buffer, high at 2 ns; CB from sources set per run; FB at mid-code 0000111
VENI enin 0 PULSE(0 {vdd} 2n 50p 50p 1 2)
XBEN vcoen enin vdd 0 sg13g2_buf_1
VCB4 cb4 0 0
VCB3 cb3 0 {vdd}
VCB2 cb2 0 {vdd}
VCB1 cb1 0 {vdd}
VCB0 cb0 0 {vdd}
VC vctrl 0 0.6

* START AND AC PROBE
* the 100 ps kick into OUTP stands in for the noise that starts a real oscillator; IAC drives the tank
* differentially in the ac runs only
IKICK 0 outp PULSE(0 0.5m 2.1n 20p 20p 100p 1)
IAC outn outp DC 0 AC 1

XVCO vddv vss outp outn vctrl cb4 cb3 cb2 cb1 cb0 0 0 0 0 vdd vdd vdd ibvco vcoen ctc vco
XL outp outn ct 0 coil
* output buffer's input, <= 30 fF a side
XLP outp 0 cparasitic C=30f
XLN outn 0 cparasitic C=30f

.options method=trap klu
.csparam vddc={vdd}

.control
set ok = 1
set fail = ""
let vdevmax = 0
set vdevpair = "none"
let vdevrest = 0
set restpair = "none"

* lv devices as drain gate source body, one group of four nodes each; every pair of a group is checked
set devs = ( outp outn xvco.tail vss outn outp xvco.tail vss outn outn outp vss outp outp outn vss )
set devs = ( $devs xvco.tm xvco.tg vss vss xvco.tail xvco.ena xvco.tm vss ctc xvco.enb xvco.tm vss )
set devs = ( $devs ibvco ibvco vss vss vddv vcoen xvco.enb vss vddv xvco.end xvco.ena vss )
set devs = ( $devs vctrl xvco.g0p vctrl vss vctrl xvco.g0n vctrl vss vctrl xvco.g1p vctrl vss )
set devs = ( $devs vctrl xvco.g1n vctrl vss vctrl xvco.g2p vctrl vss vctrl xvco.g2n vctrl vss )
set devs = ( $devs xvco.xc0.a cb0 xvco.xc0.b vss xvco.xc30.a cb4 xvco.xc30.b vss )
set devs = ( $devs xvco.xf0.s xvco.xf0.gp xvco.xf0.s vss xvco.xf0.s xvco.xf0.gn xvco.xf0.s vss )
set devs = ( $devs xvco.xf6.s xvco.xf6.gp xvco.xf6.s vss xvco.xf6.s xvco.xf6.gn xvco.xf6.s vss )
let ndev = $#devs/4

* START-UP MARGIN
* CB 31, VCTRL 0.3 V. start_margin = 1 - Re Y_on(f0) / Re Y_off(f0), Y the tank's differential admittance
* with VCOEN high (pair at its balanced bias point) and low (pair off), f0 where Im Y_on crosses zero
alter vcb4 dc = $&vddc
alter vcb3 dc = $&vddc
alter vcb2 dc = $&vddc
alter vcb1 dc = $&vddc
alter vcb0 dc = $&vddc
alter vc dc = 0.3
alter @veni[pulse] = [ $&vddc $&vddc 2n 50p 50p 1 2 ]
ac lin 801 3.5g 6.5g
let yon = 1/(v(outp)-v(outn))
let yim = imag(yon)
let yre = real(yon)
let f0 = -1
meas ac f0 when yim=0 rise=1
let gon = -1e30
if f0 > 0
  meas ac gon find yre at=$&f0
end
if f0 < 0 or gon < -1e29
  set ok = 0
  set fail = "$fail ac_on"
else
  set r_f0 = "$&f0"
  set r_gon = "$&gon"
end
alter @veni[pulse] = [ 0 0 2n 50p 50p 1 2 ]
ac lin 801 3.5g 6.5g
let yoff = 1/(v(outp)-v(outn))
let yre = real(yoff)
let goff = -1e30
if $ok = 1
  meas ac goff find yre at=$r_f0
end
if goff < -1e29 or goff <= 0
  set ok = 0
  set fail = "$fail ac_off"
else
  let margin = 1 - $r_gon/goff
  set r_margin = "$&margin"
  let f0ghz = $r_f0/1e9
  echo "CB 31, VCTRL 0.3 V: f0 = $&f0ghz GHz, Re Y on $r_gon S, off $&goff S"
end
alter @veni[pulse] = [ 0 $&vddc 2n 50p 50p 1 2 ]

* TRANSIENT RUNS
* k = 0..6 at CB 15: VCTRL 0.3 V, 0.35 vdd (VLO), 0.425, 0.5 (VMID), 0.575, 0.65 vdd (VHI), vdd - 0.3 V;
* k = 7, 8: CB 0 and CB 31 at VCTRL 0.3 V, for their start-up times
* each frequency kept as whole MHz and the rest in Hz: a string holds six digits, and 10 kHz steps moved the Kvco
* spread by tenths of a %
foreach k 0 1 2 3 4 5 6 7 8
  * 15 ns: the amplitude and frequency have settled by 9 ns; the VMID run goes on to 32 ns for VCTRL's current
  let tstop = 15n
  if $k = 3
    let tstop = 32n
  end
  let vcnow = 0.3
  if $k = 1
    let vcnow = 0.35*vddc
  end
  if $k = 2
    let vcnow = 0.425*vddc
  end
  if $k = 3
    let vcnow = 0.5*vddc
  end
  if $k = 4
    let vcnow = 0.575*vddc
  end
  if $k = 5
    let vcnow = 0.65*vddc
  end
  if $k = 6
    let vcnow = vddc - 0.3
  end
  set v$k = "$&vcnow"
  alter vc dc = $&vcnow
  let cbhi = 0
  let cblo = vddc
  if $k = 7
    let cblo = 0
  end
  if $k = 8
    let cbhi = vddc
  end
  alter vcb4 dc = $&cbhi
  alter vcb3 dc = $&cblo
  alter vcb2 dc = $&cblo
  alter vcb1 dc = $&cblo
  alter vcb0 dc = $&cblo
  * max step 4 ps: 1/50 of a 5 GHz cycle
  tran 4p $&tstop 0 4p
  let vd = v(outp)-v(outn)

  * settled: the amplitude over 9..12 ns within 2 % of that over 12..15 ns
  let pp1 = -1
  meas tran pp1 pp vd from=9n to=12n
  let pp2 = -1
  meas tran pp2 pp vd from=12n to=15n
  if pp1 <= 0 or pp2 <= 0
    set ok = 0
    set fail = "$fail amp$k"
  else
    let drift = abs(pp1-pp2)/pp2
    if drift > 0.02
      set ok = 0
      set fail = "$fail settle$k"
    end
  end

  * frequency over 24 cycles from 9 ns
  let ta = -1
  meas tran ta when vd=0 rise=1 from=9n
  let tb = -1
  meas tran tb when vd=0 rise=25 from=9n
  if ta < 0 or tb < 0
    set ok = 0
    set fail = "$fail freq$k"
  else
    let fnow = 24/(tb-ta)
    let fmhz = floor(fnow/1e6)
    let frest = fnow - fmhz*1e6
    set f$k = "$&fmhz"
    set r$k = "$&frest"
  end

  * start-up: VCOEN's edge to 90 % of the settled amplitude
  let half = vddc/2
  let ten = -1
  meas tran ten when v(vcoen)=$&half rise=1
  let t90 = -1
  if pp2 > 0
    let a90 = 0.45*pp2
    meas tran t90 when vd=$&a90 rise=1 from=2n
  end
  if ten < 0 or t90 < 0
    set ok = 0
    set fail = "$fail start$k"
  else
    let tstart = (t90-ten)*1e9
    set t$k = "$&tstart"
  end

  * largest voltage across two terminals of a device, from VCOEN's edge
  let i = 0
  while i < ndev
    let j = 1
    while j < 4
      let m = j + 1
      while m < 5
        let ia = 4*i + j
        let ib = 4*i + m
        set na = $devs[$&ia]
        set nb = $devs[$&ib]
        let dvec = abs(v($na)-v($nb))
        let vpair = -1
        meas tran vpair max dvec from=2n
        if vpair > vdevmax
          let vdevmax = vpair
          set vdevpair = "$na $nb at run $k"
        end
        strcmp cmpp $na outp
        strcmp cmpn $na outn
        strcmp cmps $nb vss
        let tanksub = 0
        if $cmps = 0
          if $cmpp = 0 or $cmpn = 0
            let tanksub = 1
          end
        end
        if tanksub = 0 and vpair > vdevrest
          let vdevrest = vpair
          set restpair = "$na $nb at run $k"
        end
        let m = m + 1
      end
      let j = j + 1
    end
    let i = i + 1
  end

  if $k = 3
    * at VMID: amplitude, currents, power, the tail gate's step and VCTRL's current
    let ict = -1
    meas tran ict avg i(vct) from=20n to=32n
    let ivp = -1
    meas tran ivp avg i(vvp) from=20n to=32n
    let iib = -1
    meas tran iib avg i(vib) from=20n to=32n
    let tgpre = -1
    let tgstep = -1
    let ivc = -1e30
    if ten > 0
      meas tran tgpre find v(xvco.tg) at=$&ten
      let tgdev = abs(v(xvco.tg)-tgpre)
      meas tran tgstep max tgdev from=$&ten to=32n
    end
    * VCTRL's current over the last 24 whole cycles: the slices' gate bias still settles after the amplitude
    * (~5 ns), and its displacement current reads as tens of nA over the first settled cycles
    let tc = -1
    meas tran tc when vd=0 rise=1 from=26n
    let td = -1
    meas tran td when vd=0 rise=25 from=26n
    * from the charge's integral: meas's own average snaps its window to time points, which with ~0.1 mA of
    * ripple made it tens of nA wrong
    if tc > 0 and td > 0
      let qvc = integ(i(vc))
      let qc = -1e30
      meas tran qc find qvc at=$&tc
      let qd = -1e30
      meas tran qd find qvc at=$&td
      if qc > -1e29 and qd > -1e29
        let ivc = (qd-qc)/(td-tc)
      end
    end
    if ict < 0 or ivp < 0 or iib < 0 or tgpre < 0 or tgstep < 0 or ivc < -1e29 or pp2 < 0
      set ok = 0
      set fail = "$fail vmid"
    else
      let amp_v = pp2/2
      let itail_ma = ict*1e3
      let power_mw = vddc*(ivp+iib)*1e3
      let tg_mv = tgstep*1e3
      let ivc_na = abs(ivc)*1e9
      set r_amp = "$&amp_v"
      set r_itail = "$&itail_ma"
      set r_power = "$&power_mw"
      set r_tg = "$&tg_mv"
      set r_ivc = "$&ivc_na"
    end
  end
end

if $ok = 1
  let freq = vector(9)
  let freq[0] = $f0*1e6 + $r0
  let freq[1] = $f1*1e6 + $r1
  let freq[2] = $f2*1e6 + $r2
  let freq[3] = $f3*1e6 + $r3
  let freq[4] = $f4*1e6 + $r4
  let freq[5] = $f5*1e6 + $r5
  let freq[6] = $f6*1e6 + $r6
  let freq[7] = $f7*1e6 + $r7
  let freq[8] = $f8*1e6 + $r8
  let f03 = freq[0]/1e9
  let flo = freq[1]/1e9
  let fmid = freq[3]/1e9
  let fhi = freq[5]/1e9
  let ftop = freq[6]/1e9
  let kvco = (freq[5] - freq[1])/($v5 - $v1)/1e6
  let kseg = vector(4)
  let kseg[0] = (freq[2] - freq[1])/($v2 - $v1)/1e6
  let kseg[1] = (freq[3] - freq[2])/($v3 - $v2)/1e6
  let kseg[2] = (freq[4] - freq[3])/($v4 - $v3)/1e6
  let kseg[3] = (freq[5] - freq[4])/($v5 - $v4)/1e6
  let kdev = vecmax(abs(kseg-kvco))/kvco*100
  let fcb0 = freq[7]/1e9
  let fcb31 = freq[8]/1e9
  echo "Kvco over the four segments of the lock window (MHz/V): $&kseg"
  echo "largest device voltage across $vdevpair; apart from a tank node to the substrate: $&vdevrest V across $restpair"
  echo "CB 0 and CB 31 at VCTRL 0.3 V: $&fcb0 and $&fcb31 GHz"
  echo "f_v03_ghz = $&f03"
  echo "f_vlo_ghz = $&flo"
  echo "f_vmid_ghz = $&fmid"
  echo "f_vhi_ghz = $&fhi"
  echo "f_vtop_ghz = $&ftop"
  echo "kvco_mhz_per_v = $&kvco"
  echo "kvco_spread_pct = $&kdev"
  echo "amp_v = $r_amp"
  echo "itail_ma = $r_itail"
  echo "power_mw = $r_power"
  echo "vdev_max_v = $&vdevmax"
  echo "tstart_ns = $t3"
  echo "tstart_cb0_ns = $t7"
  echo "tstart_cb31_ns = $t8"
  echo "start_margin = $r_margin"
  echo "tail_gate_step_mv = $r_tg"
  echo "ivctrl_na = $r_ivc"
else
  echo "vco bench: a measurement failed ($fail); no figures printed"
end
.endc
.end
