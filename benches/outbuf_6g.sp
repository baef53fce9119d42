outbuf at the top of the VCO range: 6.0 GHz differential tank swing (0.32 V peak a side) through 200 ohm a side, CKDIV into div2
* Same circuit, source and loads as the outbuf bench, at 6.0 GHz (the band search sweeps the whole VCO range).
* Prints, from 8 ns on: VCO cycles per D2 rise over 6 D2 cycles, the swing of CKDIV, and CKP's duty (mean over
* 10 cycles) where CKP toggles.
VDD vdd 0 {vdd}
VINP sp 0 dc {vdd} sin({vdd} 0.32 6e9 0 0 0)
VINN sn 0 dc {vdd} sin({vdd} 0.32 6e9 0 0 180)
RSP sp inp 200
RSN sn inn 200

* bias: the bias cell's own IBBUF; its other outputs into the diode loads of the blocks they feed
VENA ena 0 {vdd}
XBIAS vdd 0 ena ibcp ibvco ibm ibcmp vlo vmid vhi bias
XLCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
XLVCO ibvco ibvco 0 0 sg13_lv_nmos w=2u l=1u m=10
XLCMP ibcmp ibcmp 0 0 sg13_lv_nmos w=2u l=1u m=1
Vmb ibm ibbuf 0

xdut vdd 0 inp inn ibbuf ckp ckn ckdiv outbuf

* loads: two serializer clock pins of 50 fF each on CKP and on CKN (cap_cmim, 5.77 um square, 1.5 fF/um2)
XCP1 ckp 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1
XCP2 ckp 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1
XCN1 ckn 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1
XCN2 ckn 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1
* CKDIV's next stage: div2 (running, reset low); its D2 into 10 fF for div16's clock pins and wire
xd2 vdd 0 ckdiv d2 0 div2
XCD d2 0 cap_cmim w=2.58e-6 l=2.58e-6 m=1

.options method=trap
* more DC iterations: at ss, 1.14 V, -40 C the default limit stops before the self-biased stages settle
.options itl1=1000 itl6=1000
* max step 3.3 ps: 50 steps a cycle at 6 GHz
.tran 1p 12n 0 3.3p

.control
set bad = 0
run
let half = v(vdd)[0]/2
let vsup = v(vdd)[0]
let vmx = -1e3
meas tran vmx max v(ckdiv) from=8n to=12n > /dev/null
let vmn = -1e3
meas tran vmn min v(ckdiv) from=8n to=12n > /dev/null
if vmx lt -999 or vmn lt -999
  echo "error: no swing of ckdiv"
  quit 1
end
let swing = (vmx - vmn) / vsup * 100
echo "swing_pct_ckdiv_60 = $&swing"

* CKP: duty only where it swings the full supply (the serializer runs at 5 GHz; at the slow corners the chain stops
* near 5.5 GHz). The swing is checked first so that no crossing is searched for where there is none.
let pmx = -1e3
meas tran pmx max v(ckp) from=8n to=12n > /dev/null
let pmn = -1e3
meas tran pmn min v(ckp) from=8n to=12n > /dev/null
let pswing = (pmx - pmn) / vsup * 100
let tr1 = -1e3
let tr11 = -1e3
if pswing gt 90
  meas tran tr1 when v(ckp)=$&half rise=1 from=8n > /dev/null
  meas tran tr11 when v(ckp)=$&half rise=11 from=8n > /dev/null
end
if tr1 lt -999 or tr11 lt -999
  echo "note: ckp does not swing the full supply after 8 ns; no CKP figure"
else
  let hsum = 0
  let nh = 0
  let k = 1
  while k le 10
    let tk = -1e3
    meas tran tk when v(ckp)=$&half rise=$&k from=8n > /dev/null
    let tks = tk
    let fk = -1e3
    meas tran fk when v(ckp)=$&half fall=1 from=$&tks > /dev/null
    if tk gt -999 and fk gt -999
      let hsum = hsum + (fk - tk)
      let nh = nh + 1
    end
    let k = k + 1
  end
  if nh lt 10
    echo "note: ckp has a rise without a following fall; no CKP figure"
  else
    let per = (tr11 - tr1) / 10
    let duty = hsum / 10 / per * 100
    echo "duty_pct_ckp = $&duty"
  end
end

* div2: VCO cycles (the source's differential zero crossings) per D2 rise over 6 D2 cycles
let vdi = v(inp) - v(inn)
let d1 = -1e3
meas tran d1 when v(d2)=$&half rise=1 from=8n > /dev/null
let d7 = -1e3
meas tran d7 when v(d2)=$&half rise=7 from=8n > /dev/null
let c1 = -1e3
meas tran c1 when vdi=0 rise=1 from=8n > /dev/null
let c13 = -1e3
meas tran c13 when vdi=0 rise=13 from=8n > /dev/null
if d1 lt -999 or d7 lt -999 or c1 lt -999 or c13 lt -999
  echo "error: the source or D2 does not complete 12 and 6 cycles after 8 ns"
  set bad = 1
else
  let ratio = ((d7 - d1) / 6) / ((c13 - c1) / 12)
  echo "div2_ratio_60 = $&ratio"
end
if $bad = 1
  quit 1
end
.endc
.end
