v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf: AC-coupled self-biased inverter receiver, gain stage, kit inverter chain to REFCK, kit flip-flop divide-by-2 to CLKSYS} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=REFIN}
C {opin.sym} -400 -210 0 0 {name=p4 lab=REFCK}
C {opin.sym} -400 -180 0 0 {name=p5 lab=CLKSYS}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=ENA}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=PORB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {ENB for the enable devices} -40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=ENA}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=ENB}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {AC coupling 1 pF (>> the ~10 fF receiver input); high-pass corner with R1/(1+gain) at a few tens of MHz: < 2 % loss at 156 MHz} 360 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=REFIN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=A}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {feedback 52 kOhm (200 squares): holds A at the trip point; settles within 60 ns of start-up} 760 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {receiver PMOS 2x the NMOS width: trip near vdd/2; minimum sizes keep the class-A current ~15 uA} 1160 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 1180 0 0 0 {name=l8 lab=A}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=P1}
C {lab_pin.sym} 1220 0 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {receiver NMOS} 1560 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l11 lab=B}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=A}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=N1}
C {lab_pin.sym} 1620 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header: ENA=0 cuts the class-A current} 1960 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 1 {name=l15 lab=P1}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=ENB}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer: ENA=0 cuts the class-A current} 2360 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l19 lab=N1}
C {lab_pin.sym} 2380 0 0 0 {name=l20 lab=ENA}
C {lab_pin.sym} 2420 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gain stage: copy of stage 1, same trip point as the bias of B} 2760 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 30 0 1 {name=l23 lab=C}
C {lab_pin.sym} 2780 0 0 0 {name=l24 lab=B}
C {lab_pin.sym} 2820 -30 0 1 {name=l25 lab=P2}
C {lab_pin.sym} 2820 0 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain stage NMOS, copy of MN1} -40 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=C}
C {lab_pin.sym} -20 250 0 0 {name=l28 lab=B}
C {lab_pin.sym} 20 280 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 20 250 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header, copy of MP2} 360 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 280 0 1 {name=l31 lab=P2}
C {lab_pin.sym} 380 250 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 420 220 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 420 250 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer, copy of MN2} 760 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 220 0 1 {name=l35 lab=N2}
C {lab_pin.sym} 780 250 0 0 {name=l36 lab=ENA}
C {lab_pin.sym} 820 280 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ENA=0: C low, so REFCK low} 1160 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 220 0 1 {name=l39 lab=C}
C {lab_pin.sym} 1180 250 0 0 {name=l40 lab=ENB}
C {lab_pin.sym} 1220 280 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 250 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {first kit stage: light load on C, adds gain} 1560 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 250 0 0 {name=l43 lab=C}
C {lab_pin.sym} 1640 250 0 1 {name=l44 lab=D}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 250 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {taper x2} 1960 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 250 0 0 {name=l45 lab=D}
C {lab_pin.sym} 2040 250 0 1 {name=l46 lab=E}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2400 250 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {taper; sharpens the edge for the last stage} 2360 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 250 0 0 {name=l47 lab=E}
C {lab_pin.sym} 2440 250 0 1 {name=l48 lab=F}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2800 250 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {drives two flip-flop clocks and ~100 um of wire; edges well under 60 ps at the slow corner} 2760 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 250 0 0 {name=l49 lab=F}
C {lab_pin.sym} 2840 250 0 1 {name=l50 lab=REFCK}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 500 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {separate clock for the divider (REFCK polarity), keeps REFCK's load light} -40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 500 0 0 {name=l51 lab=D}
C {lab_pin.sym} 40 500 0 1 {name=l52 lab=CKD}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 500 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {divide-by-2, reset by PORB=0} 360 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 310 480 0 0 {name=l53 lab=CKD}
C {lab_pin.sym} 310 500 0 0 {name=l54 lab=QN}
C {lab_pin.sym} 310 520 0 0 {name=l55 lab=PORB}
C {lab_pin.sym} 490 480 0 1 {name=l56 lab=Q}
C {lab_pin.sym} 490 500 0 1 {name=l57 lab=QN}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 800 500 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {drives the logic's clock tree} 760 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 500 0 0 {name=l58 lab=Q}
C {lab_pin.sym} 840 500 0 1 {name=l59 lab=CLKSYS}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire load: ~100 um to the PFD and the lock detector} 1160 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 470 0 0 {name=l60 lab=REFCK}
C {lab_pin.sym} 1200 530 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 500 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire load: ~100 um to the logic's clock root} 1560 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 470 0 0 {name=l62 lab=CLKSYS}
C {lab_pin.sym} 1600 530 0 0 {name=l63 lab=VSS}
