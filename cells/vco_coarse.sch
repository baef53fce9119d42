v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=P}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=N}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=C}
T {vco_coarse: one unit of the switched MIM coarse bank. C=1 closes MS and adds CA/2 across the tank, which lowers the frequency.} -600 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA model=cap_cmim w=4.78e-6 l=4.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=P}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=A}
T {unit cap each side (~34 fF): with the switch on it adds CA/2 differential, one coarse step of ~15 MHz at tt; 31 steps cover the corner shift with the step under 0.65 of a band's span} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=CB model=cap_cmim w=4.78e-6 l=4.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l4 lab=N}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=B}
T {equal to CA (symmetry)} 80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MS l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l6 lab=A}
C {lab_pin.sym} -20 280 0 0 {name=l7 lab=C}
C {lab_pin.sym} 20 310 0 0 {name=l8 lab=B}
C {lab_pin.sym} 20 280 0 0 {name=l9 lab=VSS}
T {differential switch, minimum length: w=12u keeps Ron*CA/2 small (the tank still starts at CB=31 at the slow corner) while its off capacitance leaves most of the step} 80 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 420 0 0 {name=XI VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 420 0 0 {name=l10 lab=C}
C {lab_pin.sym} 40 420 0 0 {name=l11 lab=CN}
T {kit inverter: CN is the complement that biases A/B} 80 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RA w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=l12 lab=A}
C {lab_pin.sym} 0 590 0 0 {name=l13 lab=CN}
T {A at 0 when on, at 0.75 VDD when off with RA2: an off switch then swings below VDD, which keeps its gate, drain and junctions under 1.5 V, and its junctions still reverse biased; an off cell draws ~6 uA} 80 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RA2 w=0.5e-6 l=600e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l14 lab=A}
C {lab_pin.sym} 0 730 0 0 {name=l15 lab=VSS}
T {three times RA} 80 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=RB w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 0 {name=l16 lab=B}
C {lab_pin.sym} 0 870 0 0 {name=l17 lab=CN}
T {as RA} 80 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 980 0 0 {name=RB2 w=0.5e-6 l=600e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 950 0 0 {name=l18 lab=B}
C {lab_pin.sym} 0 1010 0 0 {name=l19 lab=VSS}
T {as RA2} 80 960 0 0 0.2 0.2 {}
