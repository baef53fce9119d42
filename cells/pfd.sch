v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector, rising-edge on REF and DIV; RST=1 holds both flip-flops reset} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=REF}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=DIV}
C {opin.sym} -600 -140 0 0 {name=p5 lab=UP}
C {opin.sym} -600 -100 0 0 {name=p6 lab=UPB}
C {opin.sym} -600 -60 0 0 {name=p7 lab=DN}
C {opin.sym} -600 -20 0 0 {name=p8 lab=DNB}
C {ipin.sym} -600 20 0 0 {name=p9 lab=RST}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xfu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=REF}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=RB}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=QU}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=QUN}
T {UP flip-flop: D tied high, set by REF} -60 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=xfd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 -20 0 0 {name=l6 lab=DIV}
C {lab_pin.sym} 310 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 310 20 0 0 {name=l8 lab=RB}
C {lab_pin.sym} 490 -20 0 0 {name=l9 lab=QD}
C {lab_pin.sym} 490 0 0 0 {name=l10 lab=QDN}
T {DN flip-flop: same cell and loads as UP} 340 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 800 0 0 0 {name=xrb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 720 -40 0 0 {name=l11 lab=QU}
C {lab_pin.sym} 720 0 0 0 {name=l12 lab=QD}
C {lab_pin.sym} 720 40 0 0 {name=l13 lab=RST}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=RB}
T {RESET_B = not(both high or RST), one stage; the reset delay is the flip-flops' own reset path (about 0.3 ns at typical): no dead zone, both pump halves fully on} 740 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=xau VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 0 0 0 {name=l15 lab=QU}
C {lab_pin.sym} 1240 0 0 0 {name=l16 lab=N1u}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1600 0 0 0 {name=xbu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 0 0 0 {name=l17 lab=N1u}
C {lab_pin.sym} 1640 0 0 0 {name=l18 lab=UP}
T {output drive for the pump and lock detector inputs} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 0 0 0 {name=xcu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 0 0 0 {name=l19 lab=QUN}
C {lab_pin.sym} 2040 0 0 0 {name=l20 lab=N2u}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2400 0 0 0 {name=xeu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 0 0 0 {name=l21 lab=N2u}
C {lab_pin.sym} 2440 0 0 0 {name=l22 lab=UPB}
T {complement from Q_N: same stage count as the true output} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=cwUP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l23 lab=UP}
C {lab_pin.sym} 2800 30 0 0 {name=l24 lab=VSS}
T {wire load to the pump, about 50 um of route} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=cwUPB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=UPB}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=VSS}
T {wire load to the pump, about 50 um of route} -60 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 300 0 0 {name=xad VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 300 0 0 {name=l27 lab=QD}
C {lab_pin.sym} 440 300 0 0 {name=l28 lab=N1d}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 300 0 0 {name=xbd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 300 0 0 {name=l29 lab=N1d}
C {lab_pin.sym} 840 300 0 0 {name=l30 lab=DN}
T {output drive for the pump and lock detector inputs} 740 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 300 0 0 {name=xcd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 300 0 0 {name=l31 lab=QDN}
C {lab_pin.sym} 1240 300 0 0 {name=l32 lab=N2d}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1600 300 0 0 {name=xed VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 300 0 0 {name=l33 lab=N2d}
C {lab_pin.sym} 1640 300 0 0 {name=l34 lab=DNB}
T {complement from Q_N: same stage count as the true output} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=cwDN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l35 lab=DN}
C {lab_pin.sym} 2000 330 0 0 {name=l36 lab=VSS}
T {wire load to the pump, about 50 um of route} 1940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 300 0 0 {name=cwDNB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l37 lab=DNB}
C {lab_pin.sym} 2400 330 0 0 {name=l38 lab=VSS}
T {wire load to the pump, about 50 um of route} 2340 370 0 0 0.2 0.2 {}
