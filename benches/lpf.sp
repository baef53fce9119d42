* lpf bench: the loop filter's values from its impedance at VCTRL
* A 1 uA AC current into VCTRL (the bench's edge) and the filter alone. From Z = v(vctrl) / 1 uA:
*   total capacitance C1 + C2 at 1 kHz (R is negligible there), C2 at 10 GHz (R isolates C1), and R at 1 MHz from
*   the admittance less C2's: R = Re(1 / (Y - j w C2)) with Y = 1 / Z. The zero is 1 / (2 pi R C1).
* Prints r_kohm, c1_pf, c2_pf, zero_khz; the planned values are 18 kOhm, 30 pF, 0.8 pF and about 295 kHz.
IIN 0 vctrl dc 0 ac 1u
* the operating point's DC path (the filter has none); 1 TOhm is five decades above |Z| at 1 kHz
RDC vctrl 0 1e12
xlpf vctrl 0 lpf
.control
ac dec 10 1k 10g
let z = v(vctrl) / 1e-6
let iz1 = imag(z[0])
let w1 = 2*pi*1e3
let ctot = -1 / (w1 * iz1)
let last = length(z) - 1
let w3 = 2*pi*frequency[last]
let c2 = -1 / (w3 * imag(z[last]))
let c1 = ctot - c2
* 1 MHz is point 30 of a 10-a-decade sweep from 1 kHz
let w2 = 2*pi*real(frequency[30])
let ymid = 1 / z[30]
let yr = 1 / (ymid - j(w2*c2))
let r = real(yr)
let r_kohm = real(r) / 1e3
let c1_pf = real(c1) * 1e12
let c2_pf = real(c2) * 1e12
let zero_khz = 1 / (2*pi*real(r)*real(c1)) / 1e3
if r_kohm gt 0 and c1_pf gt 0 and c2_pf gt 0
  echo "r_kohm = $&r_kohm"
  echo "c1_pf = $&c1_pf"
  echo "c2_pf = $&c2_pf"
  echo "zero_khz = $&zero_khz"
else
  echo "lpf: a value came out negative: no figures"
end
.endc
.end
