v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lockdet: INWIN=1 when the PFD's UP xor DN pulse (the phase error) stayed below an RC window in the last two reference cycles} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=UP}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=DN}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=REF}
C {opin.sym} -600 -100 0 0 {name=p6 lab=INWIN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xnu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=UP}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=UPN}
T {local complements} -60 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=xnd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=DN}
C {lab_pin.sym} 440 0 0 0 {name=l4 lab=DNN}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 800 0 0 0 {name=xeu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -20 0 0 {name=l5 lab=UP}
C {lab_pin.sym} 740 20 0 0 {name=l6 lab=DNN}
C {lab_pin.sym} 860 0 0 0 {name=l7 lab=EUB}
T {low while UP leads DN (one fast stage; same inverter delay on both signs)} 740 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1200 0 0 0 {name=xed VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 -20 0 0 {name=l8 lab=DN}
C {lab_pin.sym} 1140 20 0 0 {name=l9 lab=UPN}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=EDB}
T {low while DN leads UP} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RWU w=1u l=5.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=EUB}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=YU}
T {window delay R (rppd, about 1.5 kOhm) with CWU (about 3 fF, the smallest MIM): adds about 10 ps to the inverter and latch delays that make most of the window} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CWU model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l13 lab=YU}
C {lab_pin.sym} 2000 30 0 0 {name=l14 lab=VSS}
T {window delay C (MIM)} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RWD w=1u l=5.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l15 lab=EDB}
C {lab_pin.sym} 2400 30 0 0 {name=l16 lab=YD}
T {same window for DN leading} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CWD model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l17 lab=YD}
C {lab_pin.sym} 2800 30 0 0 {name=l18 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=xtu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l19 lab=YU}
C {lab_pin.sym} 40 300 0 0 {name=l20 lab=SU}
T {threshold at about vdd/2: SU high when the UP-lead error outlasted the window} -60 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 300 0 0 {name=xtd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 300 0 0 {name=l21 lab=YD}
C {lab_pin.sym} 440 300 0 0 {name=l22 lab=SD}
T {same for a DN-lead error} 340 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 800 300 0 0 {name=xs1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 260 0 0 {name=l23 lab=SU}
C {lab_pin.sym} 740 300 0 0 {name=l24 lab=SD}
C {lab_pin.sym} 740 340 0 0 {name=l25 lab=L}
C {lab_pin.sym} 860 300 0 0 {name=l26 lab=LB}
T {NOR latch, set by either error (fast enough for a short pulse); LB=1: no error this cycle} 740 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 300 0 0 {name=xs2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 280 0 0 {name=l27 lab=LB}
C {lab_pin.sym} 1140 320 0 0 {name=l28 lab=CLR}
C {lab_pin.sym} 1260 300 0 0 {name=l29 lab=L}
T {cleared while REF is low; an error that starts then still sets it on release} 1140 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 300 0 0 {name=xr VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 300 0 0 {name=l30 lab=REF}
C {lab_pin.sym} 1640 300 0 0 {name=l31 lab=REFB}
T {results move on the falling reference edge, away from the error pulses} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 300 0 0 {name=xc1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 300 0 0 {name=l32 lab=REFB}
C {lab_pin.sym} 2040 300 0 0 {name=l33 lab=C1}
T {clear follows the sampling edge by two stages (hold margin)} 1940 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 300 0 0 {name=xc2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 300 0 0 {name=l34 lab=C1}
C {lab_pin.sym} 2440 300 0 0 {name=l35 lab=CLR}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2800 300 0 0 {name=xf2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2710 280 0 0 {name=l36 lab=REFB}
C {lab_pin.sym} 2710 300 0 0 {name=l37 lab=LB}
C {lab_pin.sym} 2710 320 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 2890 280 0 0 {name=l39 lab=Q2}
C {lab_pin.sym} 2890 300 0 0 {name=l40 lab=Q2N}
T {this cycle's result} 2740 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 600 0 0 {name=xf3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 580 0 0 {name=l41 lab=REFB}
C {lab_pin.sym} -90 600 0 0 {name=l42 lab=Q2}
C {lab_pin.sym} -90 620 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 90 580 0 0 {name=l44 lab=Q3}
C {lab_pin.sym} 90 600 0 0 {name=l45 lab=Q3N}
T {the previous cycle's result} -60 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 600 0 0 {name=xa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 580 0 0 {name=l46 lab=Q2}
C {lab_pin.sym} 340 620 0 0 {name=l47 lab=Q3}
C {lab_pin.sym} 460 600 0 0 {name=l48 lab=INWIN}
T {two cycles ANDed: each result is held for two reference cycles, so the logic at half the reference rate sees every one} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CWI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l49 lab=INWIN}
C {lab_pin.sym} 800 630 0 0 {name=l50 lab=VSS}
T {wire load to the logic's synchroniser} 740 670 0 0 0.2 0.2 {}
