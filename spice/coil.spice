* coil: pi model of horizonclock's VCO coil (not drawn; the kit has no inductor model).
* A 1 nH differential octagonal coil on TopMetal2, ~200 um across, with a centre tap.
* Ideal L, R and C are used here only: this is the model of a passive outside the drawn cell.
* Ports: P, N (the tank ends, to OUTP and OUTN), CT (centre tap, to VDD in use), VSS (substrate).
* Series loss: R = 2*pi*5e9*L/coil_q over the whole coil (coil_q is the corner's global parameter,
* 10 to 12), split equally between the halves.
.subckt coil P N CT VSS
.param lhalf=0.5n
.param rhalf='2*3.14159265*5e9*2*lhalf/coil_q/2'
* two halves, P-CT and CT-N (no coupling between them is modelled: 1 nH differential)
LP P XP {lhalf}
RP XP CT {rhalf}
LN N XN {lhalf}
RN XN CT {rhalf}
* oxide capacitance of each half to the substrate: ~40 fF for the whole coil
* (~8000 um^2 of 10 um TopMetal2 track, ~11 um of oxide: ~5 aF/um^2 plus fringe), lumped at the ends
COXP P SP 20f
COXN N SN 20f
* substrate under each half: spreading resistance to the nearest ties and the substrate's capacitance
RSUBP SP VSS 400
CSUBP SP VSS 10f
RSUBN SN VSS 400
CSUBN SN VSS 10f
.ends coil
