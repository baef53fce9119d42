v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div16_out: the divide-by-16's DIV output stage, two inverters from the retimer's output and the wire to the PFD; benches that drive the PFD through it see the divider's own DIV edges} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -270 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPo1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=r2b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {DIV buffer, first stage, on the retimer's output r1 (2.4/1.2 um: fan-out 2.5 to the second)} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNo1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=r2b}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPo2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=r2b}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {drives the PFD's input and the logic's pin plus wire; 6/3 um so DIV's edge is close to REFCK's (30-56 ps against 22-43 ps, fast to slow): with 3/1.5 um the PFD saw DN up to 10 ps late at slow and the lock window's two sides spread 14 ps over the corners} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNo2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=r2b}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=VSS}
T {wire to the PFD, about 50 um} 1640 -60 0 0 0.2 0.2 {}
