v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector on rising edges of REF and DIV; two identical fast-reset flip-flops; reset through an explicit RC delay (rppd and cap_cmim), reset pulse about 180 ps at tt; RST=1 holds both flip-flops reset} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=REF}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=DIV}
C {opin.sym} -600 -140 0 0 {name=p5 lab=UP}
C {opin.sym} -600 -100 0 0 {name=p6 lab=UPB}
C {opin.sym} -600 -60 0 0 {name=p7 lab=DN}
C {opin.sym} -600 -20 0 0 {name=p8 lab=DNB}
C {ipin.sym} -600 20 0 0 {name=p9 lab=RST}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=APU}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REFI}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {UP flip-flop, D tied high: node A precharges while the clock is low and RSTI low; 1u: it has a half period} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPRU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=AU}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=RSTI}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=APU}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {series with MPC: no precharge while RSTI is high} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNRU l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=AU}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=RSTI}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {reset: pulls A low; 6u so that A falls within about 30 ps of RSTI crossing its threshold} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPQU l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=QBU}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=AU}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {A low drives QB high: Q clears two stages after RSTI; 6u for a fast edge into the detector and Q inverter} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNCU l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=QBU}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=REFI}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=NCU}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {set on the clock edge: QB falls through MNC and MNA while A is high (clock device on top: it arrives last)} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNAU l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=NCU}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=AU}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {series with MNC; after a reset A stays low until the clock falls, so no second set} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPIU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=QU}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=QBU}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VDD}
T {Q = not QB, 2u/1u: equal rise and fall, so the Q stage adds nothing to the reset pulse} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNIU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=QU}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=QBU}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPKU l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=QBU}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=QU}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
T {weak keeper (0.3u/1u) holds QB while the clock is low: static over the half period at 125 C} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNKU l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=QBU}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=QU}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
T {weak keeper} 340 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 300 0 0 {name=xaU VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 300 0 0 {name=l41 lab=QU}
C {lab_pin.sym} 840 300 0 0 {name=l42 lab=N1U}
T {output drive, same on UP and DN} 740 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 300 0 0 {name=xbU VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 300 0 0 {name=l43 lab=N1U}
C {lab_pin.sym} 1240 300 0 0 {name=l44 lab=UP}
T {drives the pump and the lock detector} 1140 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1600 300 0 0 {name=xcU VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 300 0 0 {name=l45 lab=UP}
C {lab_pin.sym} 1640 300 0 0 {name=l46 lab=UPB}
T {complement one inverter after UP: the pump drivers keep the pulse that UP starts and UPB ends, so the pulse has the whole reset time to turn the switches over (inv_4: the driver input is 14 um of gate)} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=cwUP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l47 lab=UP}
C {lab_pin.sym} 2000 330 0 0 {name=l48 lab=VSS}
T {wire load to the pump, about 50 um of route} 1940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 300 0 0 {name=cwUPB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l49 lab=UPB}
C {lab_pin.sym} 2400 330 0 0 {name=l50 lab=VSS}
T {wire load to the pump, about 50 um of route} 2340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MPCD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l51 lab=APD}
C {lab_pin.sym} 2780 300 0 0 {name=l52 lab=DIVI}
C {lab_pin.sym} 2820 270 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 2820 300 0 0 {name=l54 lab=VDD}
T {DN (same devices and loads as UP) flip-flop, D tied high: node A precharges while the clock is low and RSTI low; 1u: it has a half period} 2740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPRD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=AD}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=RSTI}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=APD}
C {lab_pin.sym} 20 600 0 0 {name=l58 lab=VDD}
T {series with MPC: no precharge while RSTI is high} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNRD l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l59 lab=AD}
C {lab_pin.sym} 380 600 0 0 {name=l60 lab=RSTI}
C {lab_pin.sym} 420 630 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l62 lab=VSS}
T {reset: pulls A low; 6u so that A falls within about 30 ps of RSTI crossing its threshold} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPQD l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l63 lab=QBD}
C {lab_pin.sym} 780 600 0 0 {name=l64 lab=AD}
C {lab_pin.sym} 820 570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l66 lab=VDD}
T {A low drives QB high: Q clears two stages after RSTI; 6u for a fast edge into the detector and Q inverter} 740 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNCD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l67 lab=QBD}
C {lab_pin.sym} 1180 600 0 0 {name=l68 lab=DIVI}
C {lab_pin.sym} 1220 630 0 0 {name=l69 lab=NCD}
C {lab_pin.sym} 1220 600 0 0 {name=l70 lab=VSS}
T {set on the clock edge: QB falls through MNC and MNA while A is high (clock device on top: it arrives last)} 1140 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNAD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l71 lab=NCD}
C {lab_pin.sym} 1580 600 0 0 {name=l72 lab=AD}
C {lab_pin.sym} 1620 630 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l74 lab=VSS}
T {series with MNC; after a reset A stays low until the clock falls, so no second set} 1540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPID l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l75 lab=QD}
C {lab_pin.sym} 1980 600 0 0 {name=l76 lab=QBD}
C {lab_pin.sym} 2020 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2020 600 0 0 {name=l78 lab=VDD}
T {Q = not QB, 2u/1u: equal rise and fall, so the Q stage adds nothing to the reset pulse} 1940 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNID l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l79 lab=QD}
C {lab_pin.sym} 2380 600 0 0 {name=l80 lab=QBD}
C {lab_pin.sym} 2420 630 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MPKD l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l83 lab=QBD}
C {lab_pin.sym} 2780 600 0 0 {name=l84 lab=QD}
C {lab_pin.sym} 2820 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2820 600 0 0 {name=l86 lab=VDD}
T {weak keeper (0.3u/1u) holds QB while the clock is low: static over the half period at 125 C} 2740 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNKD l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l87 lab=QBD}
C {lab_pin.sym} -20 900 0 0 {name=l88 lab=QD}
C {lab_pin.sym} 20 930 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l90 lab=VSS}
T {weak keeper} -60 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 900 0 0 {name=xaD VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 900 0 0 {name=l91 lab=QD}
C {lab_pin.sym} 440 900 0 0 {name=l92 lab=N1D}
T {output drive, same on UP and DN} 340 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 900 0 0 {name=xbD VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 900 0 0 {name=l93 lab=N1D}
C {lab_pin.sym} 840 900 0 0 {name=l94 lab=DN}
T {drives the pump and the lock detector} 740 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 900 0 0 {name=xcD VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 900 0 0 {name=l95 lab=DN}
C {lab_pin.sym} 1240 900 0 0 {name=l96 lab=DNB}
T {complement one inverter after DN: the pump drivers keep the pulse that DN starts and DNB ends, so the pulse has the whole reset time to turn the switches over (inv_4: the driver input is 14 um of gate)} 1140 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=cwDN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l97 lab=DN}
C {lab_pin.sym} 1600 930 0 0 {name=l98 lab=VSS}
T {wire load to the pump, about 50 um of route} 1540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 900 0 0 {name=cwDNB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l99 lab=DNB}
C {lab_pin.sym} 2000 930 0 0 {name=l100 lab=VSS}
T {wire load to the pump, about 50 um of route} 1940 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MRP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l101 lab=RP1}
C {lab_pin.sym} 2380 900 0 0 {name=l102 lab=QBU}
C {lab_pin.sym} 2420 870 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2420 900 0 0 {name=l104 lab=VDD}
T {reset detector: RO rises when both QB are low (both flip-flops set); two series stacks in parallel, one with QBU outer and one with QBD outer, so both inputs see the same load and position (3u each: strong against the RC, so R and C, not this stage, set the delay)} 2340 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MRP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l105 lab=RO}
C {lab_pin.sym} 2780 900 0 0 {name=l106 lab=QBD}
C {lab_pin.sym} 2820 870 0 0 {name=l107 lab=RP1}
C {lab_pin.sym} 2820 900 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MRP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l109 lab=RP2}
C {lab_pin.sym} -20 1200 0 0 {name=l110 lab=QBD}
C {lab_pin.sym} 20 1170 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l112 lab=VDD}
T {second stack, inputs swapped} -60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MRP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l113 lab=RO}
C {lab_pin.sym} 380 1200 0 0 {name=l114 lab=QBU}
C {lab_pin.sym} 420 1170 0 0 {name=l115 lab=RP2}
C {lab_pin.sym} 420 1200 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MRP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l117 lab=RO}
C {lab_pin.sym} 780 1200 0 0 {name=l118 lab=RSTB}
C {lab_pin.sym} 820 1170 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l120 lab=VDD}
T {RST (DIVRST) forces RO high: both flip-flops held reset} 740 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MRN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l121 lab=RO}
C {lab_pin.sym} 1180 1200 0 0 {name=l122 lab=QBU}
C {lab_pin.sym} 1220 1230 0 0 {name=l123 lab=RN1}
C {lab_pin.sym} 1220 1200 0 0 {name=l124 lab=VSS}
T {RO falls when either QB rises (the reset has taken)} 1140 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MRN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l125 lab=RO}
C {lab_pin.sym} 1580 1200 0 0 {name=l126 lab=QBD}
C {lab_pin.sym} 1620 1230 0 0 {name=l127 lab=RN1}
C {lab_pin.sym} 1620 1200 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MRN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l129 lab=RN1}
C {lab_pin.sym} 1980 1200 0 0 {name=l130 lab=RSTB}
C {lab_pin.sym} 2020 1230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l132 lab=VSS}
T {off while RST is high} 1940 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=RD w=1u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l133 lab=RO}
C {lab_pin.sym} 2400 1230 0 0 {name=l134 lab=RSTI}
T {explicit reset delay: rppd w 1u l 9u, about 2.4 kOhm at tt ...} 2340 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1200 0 0 {name=CD model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l135 lab=RSTI}
C {lab_pin.sym} 2800 1230 0 0 {name=l136 lab=VSS}
T {... into cap_cmim 2u x 2u (about 6 fF) and the 16 fF of the two flip-flops reset gates: about 60 ps of the reset pulse follows R and C, so the pulse at UP spreads 139/177/226 ps (fast/tt/slow, bench pfd) rather than with the gates alone; the flip-flops own path without it gives far less} 2740 1270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1500 0 0 {name=xrs VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1500 0 0 {name=l137 lab=RST}
C {lab_pin.sym} 40 1500 0 0 {name=l138 lab=RSTB}
T {RST (DIVRST) inverted} -60 1570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1500 0 0 {name=xir1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 1500 0 0 {name=l139 lab=REF}
C {lab_pin.sym} 440 1500 0 0 {name=l140 lab=REFN}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 1500 0 0 {name=xir2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 1500 0 0 {name=l141 lab=REFN}
C {lab_pin.sym} 840 1500 0 0 {name=l142 lab=REFI}
T {input buffers, the same on REF and DIV: the flip-flops then see the same edge whatever drives the pin (REFCK from the reference buffer is about twice as steep as DIV from the divider, which left DN about 5 ps late and the static error 1.4-5.3 ps further from zero over the corners)} 340 1570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1500 0 0 {name=xid1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 1500 0 0 {name=l143 lab=DIV}
C {lab_pin.sym} 1240 1500 0 0 {name=l144 lab=DIVN}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1600 1500 0 0 {name=xid2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 1500 0 0 {name=l145 lab=DIVN}
C {lab_pin.sym} 1640 1500 0 0 {name=l146 lab=DIVI}
