v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: AC-coupled CML stage (rppd loads) on the tank; per side a self-biased inverter and an inverter chain to the CKP/CKN drivers, tied by cross-coupled inverters at stages 4 and 6; CKDIV from a two-inverter branch on the p side's first gate node (ap), with a matched dummy on the n side} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -270 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=IBBUF}
C {opin.sym} -400 -210 0 0 {name=p6 lab=CKP}
C {opin.sym} -400 -180 0 0 {name=p7 lab=CKN}
C {opin.sym} -400 -150 0 0 {name=p8 lab=CKDIV}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBBUF}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBBUF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IBBUF, 50 uA} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MT l=0.5u w=2u ng=1 m=34 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IBBUF}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {tail: 34 copies of the diode. It sits near 0.1 V, in triode, and the pair draws about 0.9 mA at tt. The copy count sets the chain's duty at the slow corners: 16 gave CKP 35 % at slow with the tank at 0.32 V a side, 34 puts ss at 125 C and at -40 C at 52 and 50 %} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=15.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vb}
T {pair gate bias, about 0.67 vdd} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5e-6 l=30.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cvb model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CcP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 2000 30 0 0 {name=l16 lab=gp}
T {input coupling; the tank sees about 21-25 fF a side} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CcN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=gn}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RbP w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l19 lab=vb}
C {lab_pin.sym} 400 330 0 0 {name=l20 lab=gp}
T {10 kohm: corner near 140 MHz} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RbN w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l21 lab=vb}
C {lab_pin.sym} 800 330 0 0 {name=l22 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M1 l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l23 lab=on}
C {lab_pin.sym} 1220 330 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 1180 300 0 0 {name=l25 lab=gp}
C {lab_pin.sym} 1220 300 0 1 {name=l26 lab=VSS}
T {pair in 1 um fingers} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M2 l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l27 lab=op}
C {lab_pin.sym} 1620 330 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 1580 300 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 1620 300 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RLP w=2e-6 l=12.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2000 330 0 0 {name=l32 lab=op}
T {1.6 kohm loads} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RLN w=2e-6 l=12.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=on}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CaP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l35 lab=op}
C {lab_pin.sym} 400 630 0 0 {name=l36 lab=ap}
T {AC coupling to the self-biased inverters} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CaN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l37 lab=on}
C {lab_pin.sym} 800 630 0 0 {name=l38 lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP1P l=0.13u w=3.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1220 630 0 1 {name=l40 lab=bp}
C {lab_pin.sym} 1180 600 0 0 {name=l41 lab=ap}
C {lab_pin.sym} 1220 600 0 1 {name=l42 lab=VDD}
T {stage 1, self-biased; P/N 2.2 and 1 um fingers in every stage} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN1P l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l43 lab=bp}
C {lab_pin.sym} 1620 630 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1580 600 0 0 {name=l45 lab=ap}
C {lab_pin.sym} 1620 600 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP1N l=0.13u w=3.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2020 630 0 1 {name=l48 lab=bn}
C {lab_pin.sym} 1980 600 0 0 {name=l49 lab=an}
C {lab_pin.sym} 2020 600 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN1N l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l51 lab=bn}
C {lab_pin.sym} 20 930 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l53 lab=an}
C {lab_pin.sym} 20 900 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RfP w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l55 lab=bp}
C {lab_pin.sym} 400 930 0 0 {name=l56 lab=ap}
T {20 kohm feedback, DC only} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RfN w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l57 lab=bn}
C {lab_pin.sym} 800 930 0 0 {name=l58 lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP2P l=0.13u w=3.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 930 0 1 {name=l60 lab=s2p}
C {lab_pin.sym} 1180 900 0 0 {name=l61 lab=bp}
C {lab_pin.sym} 1220 900 0 1 {name=l62 lab=VDD}
T {stage 2, fan-out 1: an lv inverter at ss 125 C has little gain at 5 GHz, so the swing is built up before the taper} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MN2P l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l63 lab=s2p}
C {lab_pin.sym} 1620 930 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l65 lab=bp}
C {lab_pin.sym} 1620 900 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MP3P l=0.13u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2020 930 0 1 {name=l68 lab=s3p}
C {lab_pin.sym} 1980 900 0 0 {name=l69 lab=s2p}
C {lab_pin.sym} 2020 900 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN3P l=0.13u w=2.25u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l71 lab=s3p}
C {lab_pin.sym} 20 1230 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l73 lab=s2p}
C {lab_pin.sym} 20 1200 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP4P l=0.13u w=7.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 420 1230 0 1 {name=l76 lab=s4p}
C {lab_pin.sym} 380 1200 0 0 {name=l77 lab=s3p}
C {lab_pin.sym} 420 1200 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MN4P l=0.13u w=3.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l79 lab=s4p}
C {lab_pin.sym} 820 1230 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l81 lab=s3p}
C {lab_pin.sym} 820 1200 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP5P l=0.13u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1220 1230 0 1 {name=l84 lab=s5p}
C {lab_pin.sym} 1180 1200 0 0 {name=l85 lab=s4p}
C {lab_pin.sym} 1220 1200 0 1 {name=l86 lab=VDD}
T {fan-out 1.5 from here: at slow a fan-out 2 stage gave 42 ps edges at CKP, and fan-out 2.6 or more lost the swing} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MN5P l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l87 lab=s5p}
C {lab_pin.sym} 1620 1230 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l89 lab=s4p}
C {lab_pin.sym} 1620 1200 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MP6P l=0.13u w=17.6u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2020 1230 0 1 {name=l92 lab=s6p}
C {lab_pin.sym} 1980 1200 0 0 {name=l93 lab=s5p}
C {lab_pin.sym} 2020 1200 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN6P l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l95 lab=s6p}
C {lab_pin.sym} 20 1530 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l97 lab=s5p}
C {lab_pin.sym} 20 1500 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP7P l=0.13u w=34u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 420 1530 0 1 {name=l100 lab=s7p}
C {lab_pin.sym} 380 1500 0 0 {name=l101 lab=s6p}
C {lab_pin.sym} 420 1500 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MN7P l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l103 lab=s7p}
C {lab_pin.sym} 820 1530 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 780 1500 0 0 {name=l105 lab=s6p}
C {lab_pin.sym} 820 1500 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MP8P l=0.13u w=57u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1220 1530 0 1 {name=l108 lab=CKP}
C {lab_pin.sym} 1180 1500 0 0 {name=l109 lab=s7p}
C {lab_pin.sym} 1220 1500 0 1 {name=l110 lab=VDD}
T {driver into 2 x 50 fF + wire: 38 ps edges at slow. NMOS 32 um rather than 26 pulls the duty down about 1.5 points at every corner} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MN8P l=0.13u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l111 lab=CKP}
C {lab_pin.sym} 1620 1530 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1580 1500 0 0 {name=l113 lab=s7p}
C {lab_pin.sym} 1620 1500 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MP2N l=0.13u w=3.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2020 1530 0 1 {name=l116 lab=s2n}
C {lab_pin.sym} 1980 1500 0 0 {name=l117 lab=bn}
C {lab_pin.sym} 2020 1500 0 1 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN2N l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l119 lab=s2n}
C {lab_pin.sym} 20 1830 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l121 lab=bn}
C {lab_pin.sym} 20 1800 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MP3N l=0.13u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 420 1830 0 1 {name=l124 lab=s3n}
C {lab_pin.sym} 380 1800 0 0 {name=l125 lab=s2n}
C {lab_pin.sym} 420 1800 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MN3N l=0.13u w=2.25u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l127 lab=s3n}
C {lab_pin.sym} 820 1830 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 780 1800 0 0 {name=l129 lab=s2n}
C {lab_pin.sym} 820 1800 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MP4N l=0.13u w=7.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1220 1830 0 1 {name=l132 lab=s4n}
C {lab_pin.sym} 1180 1800 0 0 {name=l133 lab=s3n}
C {lab_pin.sym} 1220 1800 0 1 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MN4N l=0.13u w=3.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l135 lab=s4n}
C {lab_pin.sym} 1620 1830 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1580 1800 0 0 {name=l137 lab=s3n}
C {lab_pin.sym} 1620 1800 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MP5N l=0.13u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 2020 1830 0 1 {name=l140 lab=s5n}
C {lab_pin.sym} 1980 1800 0 0 {name=l141 lab=s4n}
C {lab_pin.sym} 2020 1800 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MN5N l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l143 lab=s5n}
C {lab_pin.sym} 20 2130 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} -20 2100 0 0 {name=l145 lab=s4n}
C {lab_pin.sym} 20 2100 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MP6N l=0.13u w=17.6u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 420 2130 0 1 {name=l148 lab=s6n}
C {lab_pin.sym} 380 2100 0 0 {name=l149 lab=s5n}
C {lab_pin.sym} 420 2100 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MN6N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l151 lab=s6n}
C {lab_pin.sym} 820 2130 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 780 2100 0 0 {name=l153 lab=s5n}
C {lab_pin.sym} 820 2100 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MP7N l=0.13u w=34u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1220 2130 0 1 {name=l156 lab=s7n}
C {lab_pin.sym} 1180 2100 0 0 {name=l157 lab=s6n}
C {lab_pin.sym} 1220 2100 0 1 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MN7N l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l159 lab=s7n}
C {lab_pin.sym} 1620 2130 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 1580 2100 0 0 {name=l161 lab=s6n}
C {lab_pin.sym} 1620 2100 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=MP8N l=0.13u w=57u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2020 2130 0 1 {name=l164 lab=CKN}
C {lab_pin.sym} 1980 2100 0 0 {name=l165 lab=s7n}
C {lab_pin.sym} 2020 2100 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN8N l=0.13u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l167 lab=CKN}
C {lab_pin.sym} 20 2430 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l169 lab=s7n}
C {lab_pin.sym} 20 2400 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MPx4a l=0.13u w=3.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 420 2430 0 1 {name=l172 lab=s4n}
C {lab_pin.sym} 380 2400 0 0 {name=l173 lab=s4p}
C {lab_pin.sym} 420 2400 0 1 {name=l174 lab=VDD}
T {cross-coupled inverters on full-swing nodes keep the sides complementary} 440 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MNx4a l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l175 lab=s4n}
C {lab_pin.sym} 820 2430 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 780 2400 0 0 {name=l177 lab=s4p}
C {lab_pin.sym} 820 2400 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPx4b l=0.13u w=3.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1220 2430 0 1 {name=l180 lab=s4p}
C {lab_pin.sym} 1180 2400 0 0 {name=l181 lab=s4n}
C {lab_pin.sym} 1220 2400 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MNx4b l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l183 lab=s4p}
C {lab_pin.sym} 1620 2430 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 1580 2400 0 0 {name=l185 lab=s4n}
C {lab_pin.sym} 1620 2400 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=MPx6a l=0.13u w=5.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 2020 2430 0 1 {name=l188 lab=s6n}
C {lab_pin.sym} 1980 2400 0 0 {name=l189 lab=s6p}
C {lab_pin.sym} 2020 2400 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MNx6a l=0.13u w=2.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l191 lab=s6n}
C {lab_pin.sym} 20 2730 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} -20 2700 0 0 {name=l193 lab=s6p}
C {lab_pin.sym} 20 2700 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=MPx6b l=0.13u w=5.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 420 2730 0 1 {name=l196 lab=s6p}
C {lab_pin.sym} 380 2700 0 0 {name=l197 lab=s6n}
C {lab_pin.sym} 420 2700 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=MNx6b l=0.13u w=2.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l199 lab=s6p}
C {lab_pin.sym} 820 2730 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 780 2700 0 0 {name=l201 lab=s6n}
C {lab_pin.sym} 820 2700 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2700 0 0 {name=CwP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 0 {name=l203 lab=CKP}
C {lab_pin.sym} 1200 2730 0 0 {name=l204 lab=VSS}
T {wire to the serializer, about 100 um} 1240 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2700 0 0 {name=CwN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 2670 0 0 {name=l205 lab=CKN}
C {lab_pin.sym} 1600 2730 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2700 0 0 {name=MPk1 l=0.13u w=1.65u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 2020 2730 0 1 {name=l208 lab=k1p}
C {lab_pin.sym} 1980 2700 0 0 {name=l209 lab=ap}
C {lab_pin.sym} 2020 2700 0 1 {name=l210 lab=VDD}
T {CKDIV branch on ap, ahead of the chain: at 6 GHz at slow the chain stops past stage 3, while this branch still gives 34-38 % of the supply, which div2's AC-coupled input divides. Two stages keep div2's kickback off ap} 2040 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNk1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l211 lab=k1p}
C {lab_pin.sym} 20 3030 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} -20 3000 0 0 {name=l213 lab=ap}
C {lab_pin.sym} 20 3000 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=MPk2 l=0.13u w=3.3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 420 3030 0 1 {name=l216 lab=CKDIV}
C {lab_pin.sym} 380 3000 0 0 {name=l217 lab=k1p}
C {lab_pin.sym} 420 3000 0 1 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MNk2 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l219 lab=CKDIV}
C {lab_pin.sym} 820 3030 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 780 3000 0 0 {name=l221 lab=k1p}
C {lab_pin.sym} 820 3000 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=CwD model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l223 lab=CKDIV}
C {lab_pin.sym} 1200 3030 0 0 {name=l224 lab=VSS}
T {wire to div2, about 50 um} 1240 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=MPk1n l=0.13u w=1.65u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 1620 3030 0 1 {name=l226 lab=k1n}
C {lab_pin.sym} 1580 3000 0 0 {name=l227 lab=an}
C {lab_pin.sym} 1620 3000 0 1 {name=l228 lab=VDD}
T {dummy branch on an, loaded like div2's clock input, so both sides keep the same delay} 1640 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MNk1n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l229 lab=k1n}
C {lab_pin.sym} 2020 3030 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1980 3000 0 0 {name=l231 lab=an}
C {lab_pin.sym} 2020 3000 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MPk2n l=0.13u w=3.3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 20 3330 0 1 {name=l234 lab=kdum}
C {lab_pin.sym} -20 3300 0 0 {name=l235 lab=k1n}
C {lab_pin.sym} 20 3300 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=MNk2n l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=l237 lab=kdum}
C {lab_pin.sym} 420 3330 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 380 3300 0 0 {name=l239 lab=k1n}
C {lab_pin.sym} 420 3300 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 3300 0 0 {name=Ckd model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 3270 0 0 {name=l241 lab=kdum}
C {lab_pin.sym} 800 3330 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 3300 0 0 {name=Ckx model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3270 0 0 {name=l243 lab=kdum}
C {lab_pin.sym} 1200 3330 0 0 {name=l244 lab=kx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3300 0 0 {name=Mkx l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1620 3330 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 1580 3300 0 0 {name=l247 lab=kx}
C {lab_pin.sym} 1620 3300 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 3300 0 0 {name=Rkx w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 3270 0 0 {name=l249 lab=kx}
C {lab_pin.sym} 2000 3330 0 0 {name=l250 lab=VSS}
