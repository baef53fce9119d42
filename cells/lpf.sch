v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: second-order passive loop filter, R in series with C1, C2 shunt, on VCTRL} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=N1}
T {R = 3 units of about 6 kOhm (w 1u, l 23u): 18 kOhm; the pump's V-to-I uses 4 of the same unit} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=N1}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=N2}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=N2}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=NC}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=70u l=70u m=4 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=NC}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=VSS}
T {C1 about 30 pF: 4 x 70 um x 70 um = 19 600 um2 of MIM} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=VCTRL}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=VSS}
T {C2 about 0.8 pF: 23 um x 23 um = 529 um2 of MIM} 1540 70 0 0 0.2 0.2 {}
