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
T {vco_fine: one thermometer cell of the fine bank. C=1 pulls node S low through RS*CS (slow slew), which inverts the MOS varactors MVP/MVN (gate on the tank at VDD, source/drain on S) and adds capacitance.} -600 -700 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=XI VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=C}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=CN}
T {kit inverter: FB=1 -> CN=0 -> S low -> more capacitance} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=RS w=0.5e-6 l=3000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 110 0 0 {name=l4 lab=CN}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=S}
T {long rppd (~1.56 Mohm): with CS gives RC ~2.9 us, 10-90 % slew ~6.4 us (>= 5 us with the rppd/MIM corners)} 80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=CS model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l6 lab=S}
C {lab_pin.sym} 0 310 0 0 {name=l7 lab=VSS}
T {~1.8 pF MIM: slew capacitor, also the AC ground of the varactor source/drain} 80 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 420 0 0 {name=MVP l=0.5u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 390 0 0 {name=l8 lab=S}
C {lab_pin.sym} -20 420 0 0 {name=l9 lab=P}
C {lab_pin.sym} 20 450 0 0 {name=l10 lab=S}
C {lab_pin.sym} 20 420 0 0 {name=l11 lab=VSS}
T {varactor (rfmode=1): inversion (S=0) to depletion (S=VDD) changes its gate capacitance by ~5 fF, a fine step of ~7.5 MHz} 80 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 560 0 0 {name=MVN l=0.5u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 530 0 0 {name=l12 lab=S}
C {lab_pin.sym} -20 560 0 0 {name=l13 lab=N}
C {lab_pin.sym} 20 590 0 0 {name=l14 lab=S}
C {lab_pin.sym} 20 560 0 0 {name=l15 lab=VSS}
T {equal to MVP} 80 540 0 0 0.2 0.2 {}
