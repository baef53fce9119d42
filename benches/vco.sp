* vco: the LC VCO with its coil and an output-buffer stand-in, CB = 15 (01111), fine bank at mid-code (0000111).
* Prints the frequency at VCTRL = 0.3 V, VLO, VMID, VHI and vdd - 0.3 V, Kvco over the lock window (VLO..VHI) and
* its spread, the differential amplitude, the tail current, the power, the largest voltage across two terminals of
* any lv device, and the start-up time from VCOEN.
* Stimuli at the bench's edge only: the supply, VCTRL (the loop filter's node, a source here), the bias stand-in's
* current, the VCOEN edge and a 100 ps, 0.5 mA kick into OUTP just after VCOEN's edge (it stands in for the noise that starts
* a real oscillator; a noiseless symmetric circuit would not start).
VDD vdd 0 {vdd}
* separate 0 V sources measure the core's supply (coil centre tap), the cell's VDD pin and the bias current
VCT vdd ct 0
VVP vdd vddv 0
* bias stand-in: a PMOS mirror fed from a bench current source sources IBVCO = 100 uA into the cell
IREF nref 0 100u
XMPD nref nref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1
XMPO nib nref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1
VIB nib ibvco 0
* VCOEN from a kit buffer (real edge), high at 2 ns
VENI enin 0 PULSE(0 {vdd} 2n 50p 50p 1 2)
XBEN vcoen enin vdd 0 sg13g2_buf_1
IKICK 0 outp PULSE(0 0.5m 2.1n 20p 20p 100p 1)
VC vctrl 0 0.6
* CB = 01111 and FB = 0000111: static CMOS levels (a kit buffer's output at DC is its rail)
XVCO vddv 0 outp outn vctrl 0 vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd ibvco vcoen vco
XL outp outn ct 0 coil
* next stage: the output buffer's input, <= 30 fF a side (stand-in until that cell exists)
XLP outp 0 cparasitic C=30f
XLN outn 0 cparasitic C=30f
.options method=trap
* max step 4 ps: 1/50 of a 5 GHz cycle
.tran 4p 32n 0 4p
.csparam vddc={vdd}
.control
set ok = 1
* seven points: 0.3 V, 0.35 vdd (VLO), 0.425 vdd, 0.5 vdd (VMID), 0.575 vdd, 0.65 vdd (VHI), vdd - 0.3 V
foreach k 0 1 2 3 4 5 6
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
  run
  let vd = v(outp)-v(outn)
  * frequency over 24 cycles of v(outp)-v(outn), from 20 ns (18 ns after VCOEN)
  let ta = -1
  meas tran ta when vd=0 rise=1 from=20n
  let tb = -1
  meas tran tb when vd=0 rise=25 from=20n
  if ta < 0 or tb < 0
    set ok = 0
    set f$k = 0
  else
    let fnow = 24/(tb-ta)
    set f$k = "$&fnow"
  end
  if $k = 3
    * at VMID: amplitude, currents, power, device voltages and start-up
    let vpp = -1
    meas tran vpp pp vd from=20n to=32n
    let ict = -1
    meas tran ict avg i(vct) from=20n to=32n
    let ivp = -1
    meas tran ivp avg i(vvp) from=20n to=32n
    let iib = -1
    meas tran iib avg i(vib) from=20n to=32n
    let half = vddc/2
    let ten = -1
    meas tran ten when v(vcoen)=$&half rise=1
    if vpp < 0 or ict < 0 or ivp < 0 or iib < 0 or ten < 0
      set ok = 0
    else
      let a90 = 0.45*vpp
      let t90 = -1
      meas tran t90 when vd=$&a90 rise=1 from=2n
      if t90 < 0
        set ok = 0
      else
        let tstart_ns = (t90-ten)*1e9
        let amp_v = vpp/2
        let itail_ma = ict*1e3
        let power_mw = vddc*(ict+ivp+iib)*1e3
        let vdevmax = vecmax(abs(v(outp)-v(outn)))
        let vdev = vecmax(abs(v(outp)-v(xvco.tail)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(outn)-v(xvco.tail)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(outp)-0))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(outn)-0))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.tail)-0))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.tg)-v(xvco.tail)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(outp)-v(vctrl)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(outn)-v(vctrl)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(vctrl)-0))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.g1p)-v(vctrl)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.g1p)-0))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.g1n)-v(vctrl)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.g2p)-v(vctrl)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.g2p)-0))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.g2n)-v(vctrl)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(outp)-v(xvco.xf0.s)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(outn)-v(xvco.xf0.s)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(outp)-v(xvco.xf6.s)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.xf0.s)-0))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.xc30.a)-v(xvco.xc30.b)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.xc30.a)-0))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.xc0.a)-v(xvco.xc0.b)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.xc0.a)-0))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(xvco.xc0.a)-v(vdd)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(outp)-v(xvco.tg)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev = vecmax(abs(v(outn)-v(xvco.tg)))
        if vdev > vdevmax
          let vdevmax = vdev
        end
        let vdev_v = vdevmax
        set r_tstart = "$&tstart_ns"
        set r_amp = "$&amp_v"
        set r_itail = "$&itail_ma"
        set r_power = "$&power_mw"
        set r_vdev = "$&vdev_v"
      end
    end
  end
end
if $ok = 1
  let f03 = $f0/1e9
  let flo = $f1/1e9
  let fmid = $f3/1e9
  let fhi = $f5/1e9
  let ftop = $f6/1e9
  let kvco = ($f5 - $f1)/($v5 - $v1)/1e6
  let kseg = vector(4)
  let kseg[0] = ($f2 - $f1)/($v2 - $v1)/1e6
  let kseg[1] = ($f3 - $f2)/($v3 - $v2)/1e6
  let kseg[2] = ($f4 - $f3)/($v4 - $v3)/1e6
  let kseg[3] = ($f5 - $f4)/($v5 - $v4)/1e6
  let kdev = vecmax(abs(kseg-kvco))/kvco*100
  echo "Kvco over the four segments of the lock window (MHz/V): $&kseg"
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
  echo "vdev_max_v = $r_vdev"
  echo "tstart_ns = $r_tstart"
else
  echo "vco bench: a measurement failed; no figures printed"
end
.endc
.end
