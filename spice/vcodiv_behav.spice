* Behavioural oscillator and dividers for the settling run of bench loop (a stand-in for pll_osc).
*
* The oscillator's frequency is a fit to the vco cell's transistor runs at the corner, made by benches/loop.py:
*     f(V) = f0 + k1 (V - v0) + k2 (V - v0)^2                                  [Hz]
* Its phase is kept as the deviation from the nominal fnom = 5.000 GHz, in VCO cycles, on a 1 nF integrator
* that starts when the dividers are released at trel:
*     phi(t) = integral from trel to t of (f(VCTRL) - fnom) dt                  [cycles, as volts]
* The dividers count c(t) = fnom (t - trel - tlat) + phi(t) VCO cycles. The divided clock (the VCO divided by 32)
* rises each time c crosses a multiple of 32, first at c = 32, and is high for half the count, as the transistor
* divider's is. The output DIVB is its complement, the drive of the retimer's output node: the bench places the
* divider's own output stage (an inverter for the retimer's driver, then cell div16_out) between DIVB and the PFD,
* so DIV has the transistor divider's edge and load. DIVB's edge is a tanh centred on the count, kedge setting its
* slope:
*     DIVB = vdd/2 (1 - tanh(kedge sin(2 pi c / 32)))
.subckt vcodiv_behav VCTRL DIVB VDD VSS f0=5e9 k1=60e6 k2=0 v0=0.6 fnom=5e9 trel=20n tlat=0.5n kedge=90
bphi VSS phi i = ((time > {trel}) ? (({f0} + {k1}*(v(VCTRL)-{v0}) + {k2}*(v(VCTRL)-{v0})*(v(VCTRL)-{v0})) - {fnom})*1e-9 : 0)
cphi phi VSS 1n ic=0
* a DC path for the operating point; its time constant (1000 s) does not disturb the run
rphi phi VSS 1e12
bdiv DIVB VSS v = ({fnom}*(time-{trel}-{tlat}) + v(phi) > 31.5) ?
+ (0.5*v(VDD,VSS)*(1 - tanh({kedge}*sin(6.283185307179586*({fnom}*(time-{trel}-{tlat}) + v(phi))/32)))) : v(VDD,VSS)
.ends vcodiv_behav
