* test case for model/characterise.py, written for the test: a pi model with 1 nH halves (2 nH differential),
* one given by a parameter and one as a number
.subckt coil P N CT VSS
.param lhalf=1n
LP P XP {lhalf}
RP XP CT 1
LN N XN 1e-9
RN XN CT 1
.ends coil
