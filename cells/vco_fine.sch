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
T {vco_fine: one thermometer cell of the fine bank. C=1 pulls S low through RS and CS (slow slew), which inverts MVP and MVN and adds capacitance. The varactor gates are AC-coupled from the tank and held at 0.7 VDD, so no terminal pair sees the tank's top against a grounded S.} -600 -700 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=XI VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=C}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=CN}
T {FB=1 gives CN=0, S low, more capacitance} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=RS w=0.5e-6 l=3000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 110 0 0 {name=l4 lab=CN}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=S}
T {~1.56 Mohm with CS: RC ~2.9 us, 10-90 % slew above 5 us at every rppd and MIM corner} 80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=CS model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l6 lab=S}
C {lab_pin.sym} 0 310 0 0 {name=l7 lab=VSS}
T {~1.8 pF: slew capacitor and the varactors' AC ground} 80 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CCP model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l8 lab=P}
C {lab_pin.sym} 0 450 0 0 {name=l9 lab=GP}
T {coupling MIM (~47 fF), ~3x the varactor's largest capacitance} 80 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RBP w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 0 590 0 0 {name=l11 lab=VG}
T {gate bias (~84 kohm): fourteen of these load the tank by ~1 %} 80 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 700 0 0 {name=MVP l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 670 0 0 {name=l12 lab=S}
C {lab_pin.sym} -20 700 0 0 {name=l13 lab=GP}
C {lab_pin.sym} 20 730 0 0 {name=l14 lab=S}
C {lab_pin.sym} 20 700 0 0 {name=l15 lab=VSS}
T {varactor (rfmode=1): inverted with S at 0, depleted with S at VDD; w=1.8u sets the fine step near 7 MHz at tt and above 5 MHz at slow (1u gave 3.5 MHz at tt, 1.6u 6.5 MHz)} 80 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 840 0 0 {name=CCN model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l16 lab=N}
C {lab_pin.sym} 0 870 0 0 {name=l17 lab=GN}
T {equal to CCP} 80 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 980 0 0 {name=RBN w=0.5e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 950 0 0 {name=l18 lab=GN}
C {lab_pin.sym} 0 1010 0 0 {name=l19 lab=VG}
T {equal to RBP} 80 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1120 0 0 {name=MVN l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 1090 0 0 {name=l20 lab=S}
C {lab_pin.sym} -20 1120 0 0 {name=l21 lab=GN}
C {lab_pin.sym} 20 1150 0 0 {name=l22 lab=S}
C {lab_pin.sym} 20 1120 0 0 {name=l23 lab=VSS}
T {equal to MVP} 80 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=RGT w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1230 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 0 1290 0 0 {name=l25 lab=VG}
T {VG = 0.7 VDD with RGB (~314 kohm in all, ~4 uA): deep inversion with S at 0, depletion with S at VDD, and the gate under 1.3 V to S and to the substrate} 80 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RGB w=0.5e-6 l=420e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l26 lab=VG}
C {lab_pin.sym} 0 1430 0 0 {name=l27 lab=VSS}
T {seven thirds of RGT} 80 1380 0 0 0.2 0.2 {}
