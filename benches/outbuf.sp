outbuf bench: 5 GHz differential tank swing (0.32 V peak a side) through 200 ohm a side, CKP/CKN into 2 x 50 fF each, CKDIV into div2
* Stimulus at the bench's edge: the VCO's outputs swing around vdd, and its amplitude row allows 0.64 to 0.96 V peak
* differential. The bench drives the low end, 0.32 V peak a side.
* 200 ohm a side stands in for the tank's impedance. The sources also carry ac 1 for the input-capacitance run.
* Prints, from 8 ns on (the AC couplings and self-biased stages have settled by then; at 6 ns the slow corner still
* showed a 1.5 % p/n duty skew): swing, duty (mean over 10 cycles), frequency and 10-90 % edges of CKP and CKN, the
* swing of CKDIV, the power (supply and IBBUF), the input capacitance of each side at 5 GHz, and the VCO cycles per
* D2 cycle of div2 clocked by CKDIV at 5.0 and 4.2 GHz (6.0 GHz is in the outbuf_6g bench).
* CKDIV is a partial swing at the slow corners (div2 AC-couples it), so it gets no duty or edge figure at half the
* supply. VCO cycles are counted on the source's differential zero crossings, not on CKDIV.
VDD vdd 0 {vdd}
VINP sp 0 dc {vdd} ac 1 sin({vdd} 0.32 5e9 0 0 0)
VINN sn 0 dc {vdd} ac 1 180 sin({vdd} 0.32 5e9 0 0 180)
RSP sp inp 200
RSN sn inn 200

* bias: the bias cell's own IBBUF; its other outputs into the diode loads of the blocks they feed
VENA ena 0 {vdd}
XBIAS vdd 0 ena ibcp ibvco ibm ibcmp vlo vmid vhi bias
XLCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
XLVCO ibvco ibvco 0 0 sg13_lv_nmos w=2u l=1u m=10
XLCMP ibcmp ibcmp 0 0 sg13_lv_nmos w=2u l=1u m=1
Vmb ibm ibbuf 0

* device under test on its own supply branch
Vm vdd vdut 0
xdut vdut 0 inp inn ibbuf ckp ckn ckdiv outbuf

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
* max step 3.3 ps: 60 steps a cycle at 5 GHz
.tran 1p 12n 0 3.3p

.control
set bad = 0
run
let half = v(vdd)[0]/2
let lo = v(vdd)[0]*0.1
let hi = v(vdd)[0]*0.9
let vsup = v(vdd)[0]
set vs = "$&vsup"
let vmx = -1e3
meas tran vmx max v(ckdiv) from=8n to=12n > /dev/null
let vmn = -1e3
meas tran vmn min v(ckdiv) from=8n to=12n > /dev/null
if vmx lt -999 or vmn lt -999
  echo "error: no swing of ckdiv"
  quit 1
end
let swing = (vmx - vmn) / vsup * 100
echo "swing_pct_ckdiv = $&swing"
foreach n ckp ckn
  let vmx = -1e3
  meas tran vmx max v($n) from=8n to=12n > /dev/null
  let vmn = -1e3
  meas tran vmn min v($n) from=8n to=12n > /dev/null
  if vmx lt -999 or vmn lt -999
    echo "error: no swing of $n"
    quit 1
  end
  let swing = (vmx - vmn) / vsup * 100
  echo "swing_pct_$n = $&swing"
  * duty: mean high time over 10 cycles (rise k to the next fall) over the mean period
  let tr1 = -1e3
  meas tran tr1 when v($n)=$&half rise=1 from=8n > /dev/null
  let tr11 = -1e3
  meas tran tr11 when v($n)=$&half rise=11 from=8n > /dev/null
  if tr1 lt -999 or tr11 lt -999
    echo "error: $n does not cross half the supply 11 times after 8 ns"
    set bad = 1
  else
    let tr1s = tr1
    let hsum = 0
    let nh = 0
    let k = 1
    while k le 10
      let tk = -1e3
      meas tran tk when v($n)=$&half rise=$&k from=8n > /dev/null
      let tks = tk
      let fk = -1e3
      meas tran fk when v($n)=$&half fall=1 from=$&tks > /dev/null
      if tk gt -999 and fk gt -999
        let hsum = hsum + (fk - tk)
        let nh = nh + 1
      end
      let k = k + 1
    end
    if nh lt 10
      echo "error: $n has a rise without a following fall"
      set bad = 1
    else
      let per = (tr11 - tr1) / 10
      let duty = hsum / 10 / per * 100
      let fr = 1e-9 / per
      echo "duty_pct_$n = $&duty"
      echo "freq_ghz_$n = $&fr"
    end
  end
  let r10 = -1e3
  meas tran r10 when v($n)=$&lo rise=1 from=8n > /dev/null
  let r10s = r10
  let r90 = -1e3
  meas tran r90 when v($n)=$&hi rise=1 from=$&r10s > /dev/null
  let f90 = -1e3
  meas tran f90 when v($n)=$&hi fall=1 from=8n > /dev/null
  let f90s = f90
  let f10 = -1e3
  meas tran f10 when v($n)=$&lo fall=1 from=$&f90s > /dev/null
  if r10 lt -999 or r90 lt -999 or f90 lt -999 or f10 lt -999
    echo "error: $n does not swing from 10 % to 90 % of the supply: no edge time"
    set bad = 1
  else
    let trise = (r90 - r10) * 1e12
    let tfall = (f10 - f90) * 1e12
    echo "rise_ps_$n = $&trise"
    echo "fall_ps_$n = $&tfall"
  end
end
let iv = -1e3
meas tran iv avg i(vm) from=8n to=12n > /dev/null
let ib = -1e3
meas tran ib avg i(vmb) from=8n to=12n > /dev/null
if iv lt -999 or ib lt -999
  echo "error: no supply average"
  quit 1
end
let pmw = (iv + ib) * vsup * 1e3
echo "power_mw = $&pmw"
* div2 clocked by CKDIV: VCO cycles per D2 rise over 6 D2 cycles after 8 ns, at 5.0 GHz (this run)
* and at 4.2 GHz (the sources re-run at that frequency)
set fset = ( 50 42 )
foreach fq $fset
  if $fq = 42
    alter @vinp[sin] = [ $vs 0.32 4.2e9 0 0 0 ]
    alter @vinn[sin] = [ $vs 0.32 4.2e9 0 0 180 ]
    run
  end
  let hd = v(vdd)[0]/2
  let d1 = -1e3
  meas tran d1 when v(d2)=$&hd rise=1 from=8n > /dev/null
  let d7 = -1e3
  meas tran d7 when v(d2)=$&hd rise=7 from=8n > /dev/null
  let vdi = v(inp) - v(inn)
  let c1 = -1e3
  meas tran c1 when vdi=0 rise=1 from=8n > /dev/null
  let c13 = -1e3
  meas tran c13 when vdi=0 rise=13 from=8n > /dev/null
  if d1 lt -999 or d7 lt -999 or c1 lt -999 or c13 lt -999
    echo "error: the source or D2 does not complete 12 and 6 cycles after 8 ns in the run at $fq (x 100 MHz)"
    set bad = 1
  else
    let ratio = ((d7 - d1) / 6) / ((c13 - c1) / 12)
    echo "div2_ratio_$fq = $&ratio"
  end
end
* input capacitance of each side: quadrature part of the input admittance at 5 GHz (small signal at the bias point)
ac lin 1 5e9 5e9
let yp = -i(vinp) / v(inp)
let yn = -i(vinn) / v(inn)
let cinp = imag(yp) / (2 * 3.141592653589793 * 5e9) * 1e15
let cinn = imag(yn) / (2 * 3.141592653589793 * 5e9) * 1e15
let cp = -1e3
let cn = -1e3
let cp = cinp
let cn = cinn
if cp lt -999 or cn lt -999 or cp gt 1e6 or cn gt 1e6
  echo "error: no input admittance from the ac run"
  quit 1
end
echo "cin_ff_inp = $&cp"
echo "cin_ff_inn = $&cn"
if $bad = 1
  quit 1
end
.endc
.end
