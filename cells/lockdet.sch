v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lockdet: INWIN=1 when the PFD error (UP xor DN) stayed inside an RC window in the last two reference cycles. For each sign the leading edge, delayed by an RC, races the lagging edge, undelayed, to a NAND latch (an arbiter). The delayed copy's smaller receiver and its MIM load add a delay that follows the transistors, so the window follows the passives less} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=UP}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=DN}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=REF}
C {opin.sym} -600 -100 0 0 {name=p6 lab=INWIN}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 0 0 0 {name=xdu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=UP}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=UPI}
T {UP's driver: an inv_8, so its own resistance adds little to the RC; its delay is common to both copies} -60 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 400 0 0 0 {name=xdd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=DN}
C {lab_pin.sym} 440 0 0 0 {name=l4 lab=DNI}
T {DN's driver, the same cell and loads} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RU w=1u l=4.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=UPI}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=YU}
T {window R for REF leading, rppd 1 x 4.4 um. It centres the DIV-lagging window in 35-50 ps over the seven corners with the loop's own edges} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=CU l=0.8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l7 lab=YU}
C {lab_pin.sym} 1220 -30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l82 lab=VSS}
T {window C, an NMOS gate 2 x 0.8 um (about 20 fF), in inversion while YU falls to the receiver's threshold. A MOS gate rather than a MIM because the MIM's +-10 % on top of the rppd's +-10 % spread the window wider than 35-50 ps} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RD w=1u l=4.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=DNI}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=YD}
T {window R for DIV leading, rppd 1 x 4.2 um. It is 0.2 um shorter than RU because a lagging DN reaches this cell about 1 ps later than a lagging UP} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=CD l=0.8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l11 lab=YD}
C {lab_pin.sym} 2020 -30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 30 0 1 {name=l84 lab=VSS}
T {the same C for DN} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2400 0 0 0 {name=xau VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 0 0 0 {name=l13 lab=YU}
C {lab_pin.sym} 2440 0 0 0 {name=l14 lab=AU}
T {delayed copy of UP, an inv_4 against the undelayed copy's inv_8. It loads YU less, and its delay into CBU follows the transistors, which evens the window between the hot and the cold corners} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 300 0 0 {name=xbu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l15 lab=UPI}
C {lab_pin.sym} 40 300 0 0 {name=l16 lab=BU}
T {undelayed copy of UP: the same cell, at the driver's output (no R, no C)} -60 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 300 0 0 {name=xad VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 300 0 0 {name=l17 lab=YD}
C {lab_pin.sym} 440 300 0 0 {name=l18 lab=AD}
T {delayed copy of DN, the same inv_4} 340 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 800 300 0 0 {name=xbd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 300 0 0 {name=l19 lab=DNI}
C {lab_pin.sym} 840 300 0 0 {name=l20 lab=BD}
T {undelayed copy of DN} 740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CBU model=cap_cmim w=1.3u l=1.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l21 lab=AU}
C {lab_pin.sym} 1200 330 0 0 {name=l22 lab=VSS}
T {MIM 1.3 x 1.3 um (about 3 fF) on the delayed copy, to widen the window at slow transistors. On the undelayed copies it narrowed the window there, which with the fast passives of ss_bcs left 33 ps. At 1.8 x 1.8 um slow went above 48 ps} 1140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CBD model=cap_cmim w=1.3u l=1.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l23 lab=AD}
C {lab_pin.sym} 1600 330 0 0 {name=l24 lab=VSS}
T {the same on AD} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2000 300 0 0 {name=xu1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 280 0 0 {name=l25 lab=AU}
C {lab_pin.sym} 1940 320 0 0 {name=l26 lab=XU2}
C {lab_pin.sym} 2060 300 0 0 {name=l27 lab=XU1}
T {arbiter U (REF leading): XU1 falls first if delayed UP rises before undelayed DN (error beyond the window)} 1940 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2400 300 0 0 {name=xu2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 280 0 0 {name=l28 lab=BD}
C {lab_pin.sym} 2340 320 0 0 {name=l29 lab=XU1}
C {lab_pin.sym} 2460 300 0 0 {name=l30 lab=XU2}
T {XU2 falls first if undelayed DN rises first: DN came within the window (OK); the two NANDs are one symmetric latch, nand2_2 so that it resolves within the pulse (with nand2_1 at slow a 14 ps lead took 180 ps and the OK came after the pulses ended, which closed the window at 28 ps)} 2340 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 600 0 0 {name=xd1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 580 0 0 {name=l31 lab=AD}
C {lab_pin.sym} -60 620 0 0 {name=l32 lab=XD2}
C {lab_pin.sym} 60 600 0 0 {name=l33 lab=XD1}
T {arbiter D (DIV leading): XD1 falls first if delayed DN rises before undelayed UP} -60 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 400 600 0 0 {name=xd2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 580 0 0 {name=l34 lab=BU}
C {lab_pin.sym} 340 620 0 0 {name=l35 lab=XD1}
C {lab_pin.sym} 460 600 0 0 {name=l36 lab=XD2}
T {XD2 falls first if undelayed UP rises first (OK)} 340 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 600 0 0 {name=xou VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 600 0 0 {name=l37 lab=XU2}
C {lab_pin.sym} 840 600 0 0 {name=l38 lab=OKU}
T {OK of arbiter U; only OK is recorded: at the reset the undelayed copies fall first, which can only pull the error side low} 740 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 600 0 0 {name=xeu VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 600 0 0 {name=l39 lab=XU1}
C {lab_pin.sym} 1240 600 0 0 {name=l40 lab=EU}
T {matching load on the error side (output unused)} 1140 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 600 0 0 {name=xod VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 600 0 0 {name=l41 lab=XD2}
C {lab_pin.sym} 1640 600 0 0 {name=l42 lab=OKD}
T {OK of arbiter D} 1540 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 600 0 0 {name=xed VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 600 0 0 {name=l43 lab=XD1}
C {lab_pin.sym} 2040 600 0 0 {name=l44 lab=ED}
T {matching load on the error side (output unused)} 1940 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2400 600 0 0 {name=xlu1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 580 0 0 {name=l45 lab=OKU}
C {lab_pin.sym} 2340 620 0 0 {name=l46 lab=LU}
C {lab_pin.sym} 2460 600 0 0 {name=l47 lab=LUB}
T {latch U: LUB low once arbiter U gave OK in this cycle; nor2_2 so a late OK still sets it} 2340 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 0 900 0 0 {name=xlu2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 880 0 0 {name=l48 lab=LUB}
C {lab_pin.sym} -60 920 0 0 {name=l49 lab=CLR}
C {lab_pin.sym} 60 900 0 0 {name=l50 lab=LU}
T {latch U cleared while REF is low; an OK that starts then still sets it on release} -60 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 400 900 0 0 {name=xld1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 880 0 0 {name=l51 lab=OKD}
C {lab_pin.sym} 340 920 0 0 {name=l52 lab=LD}
C {lab_pin.sym} 460 900 0 0 {name=l53 lab=LDB}
T {latch D: LDB low once arbiter D gave OK} 340 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 800 900 0 0 {name=xld2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 880 0 0 {name=l54 lab=LDB}
C {lab_pin.sym} 740 920 0 0 {name=l55 lab=CLR}
C {lab_pin.sym} 860 900 0 0 {name=l56 lab=LD}
T {latch D cleared while REF is low} 740 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1200 900 0 0 {name=xok VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 880 0 0 {name=l57 lab=LUB}
C {lab_pin.sym} 1140 920 0 0 {name=l58 lab=LDB}
C {lab_pin.sym} 1260 900 0 0 {name=l59 lab=OK}
T {this cycle inside the window: both arbiters gave OK (no pulse, as in reset, is not OK)} 1140 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 900 0 0 {name=xr VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 900 0 0 {name=l60 lab=REF}
C {lab_pin.sym} 1640 900 0 0 {name=l61 lab=REFB}
T {results move on the falling reference edge, away from the error pulses} 1540 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 900 0 0 {name=xc1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 900 0 0 {name=l62 lab=REFB}
C {lab_pin.sym} 2040 900 0 0 {name=l63 lab=C1}
T {clear follows the sampling edge by two stages (hold margin)} 1940 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 900 0 0 {name=xc2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 900 0 0 {name=l64 lab=C1}
C {lab_pin.sym} 2440 900 0 0 {name=l65 lab=CLR}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1200 0 0 {name=xf2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 1180 0 0 {name=l66 lab=REFB}
C {lab_pin.sym} -90 1200 0 0 {name=l67 lab=OK}
C {lab_pin.sym} -90 1220 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 90 1180 0 0 {name=l69 lab=Q2}
C {lab_pin.sym} 90 1200 0 0 {name=l70 lab=Q2N}
T {this cycle's result} -60 1270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 1200 0 0 {name=xf3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 1180 0 0 {name=l71 lab=REFB}
C {lab_pin.sym} 310 1200 0 0 {name=l72 lab=Q2}
C {lab_pin.sym} 310 1220 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 490 1180 0 0 {name=l74 lab=Q3}
C {lab_pin.sym} 490 1200 0 0 {name=l75 lab=Q3N}
T {the previous cycle's result} 340 1270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 1200 0 0 {name=xa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 1180 0 0 {name=l76 lab=Q2}
C {lab_pin.sym} 740 1220 0 0 {name=l77 lab=Q3}
C {lab_pin.sym} 860 1200 0 0 {name=l78 lab=INWIN}
T {two cycles ANDed: each result is held for two reference cycles, so the logic at half the reference rate sees every one} 740 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CWI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l79 lab=INWIN}
C {lab_pin.sym} 1200 1230 0 0 {name=l80 lab=VSS}
T {wire load to the logic's synchroniser} 1140 1270 0 0 0.2 0.2 {}
