v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div16: ripple of four TSPC divide-by-2 stages on D2 (VCO/2), CNTCK = VCO/16, DIV = VCO/32 retimed on qab (VCO/4); DIVRST=1 resets every stage and holds DIV low. Preload: the count starts at 4 (qc=1, the others 0) and div2 gives its first D2 rise at the second VCO fall, so the first DIV rise comes 25 VCO cycles (a full count of 32 less 7) plus the latency after the release; the 7 cycles stand for the release path from the reference edge (two kit flip-flops and a buffer, about 0.46 ns at tt) and the latency, so the first DIV edge lands near one reference period after the reference edge (bench div16_first)} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=CK}
C {opin.sym} -400 -270 0 0 {name=p4 lab=DIV}
C {opin.sym} -400 -240 0 0 {name=p5 lab=CNTCK}
C {ipin.sym} -400 -210 0 0 {name=p6 lab=DIVRST}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPrb l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=rstb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=DIVRST}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reset complement for the kit flip-flop and the B-node resets; 4u/2u so that rstb rises within a VCO cycle of the release at ss 125 C (with 1u/0.5u stage A missed the first D2 rise at 5.0 GHz for one release phase)} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNrb l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=rstb}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=DIVRST}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Ma1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=a_x1}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=qa}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {stage A toggles on every CK rise (2.5 to 3 GHz): full TSPC speed (half div2's rate)} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Ma2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=a_x1}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=a_a}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Ma3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=a_a}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=qa}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Ma4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=a_b}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=CK}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Ma5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=a_b}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=a_y2}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=a_a}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Ma6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=a_y2}
C {lab_pin.sym} 420 330 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Ma7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 820 330 0 1 {name=l34 lab=qa}
C {lab_pin.sym} 780 300 0 0 {name=l35 lab=a_b}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Ma8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=qa}
C {lab_pin.sym} 1220 330 0 1 {name=l38 lab=a_z3}
C {lab_pin.sym} 1180 300 0 0 {name=l39 lab=CK}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Ma9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=a_z3}
C {lab_pin.sym} 1620 330 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1580 300 0 0 {name=l43 lab=a_b}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=Mar1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=a_a}
C {lab_pin.sym} 2020 330 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l47 lab=DIVRST}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VSS}
T {reset A low: beats the series pair above it} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mar2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=a_b}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=rstb}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {reset B high (precharged state); small, no fight} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mar3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=qa}
C {lab_pin.sym} 420 630 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=DIVRST}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VSS}
T {reset OUT low; no fight once B is high} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPab l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 820 630 0 1 {name=l58 lab=qab}
C {lab_pin.sym} 780 600 0 0 {name=l59 lab=qa}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VDD}
T {qab clocks stage B and retimer 1 (six gates): rises on even CK counts} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNab l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=qab}
C {lab_pin.sym} 1220 630 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l63 lab=qa}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=Mb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1620 630 0 1 {name=l66 lab=b_x1}
C {lab_pin.sym} 1580 600 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VDD}
T {stage B at 1.25 GHz: near minimum, its delay adds to the retiming data path} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=Mb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=b_x1}
C {lab_pin.sym} 2020 630 0 1 {name=l70 lab=b_a}
C {lab_pin.sym} 1980 600 0 0 {name=l71 lab=qab}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mb3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=b_a}
C {lab_pin.sym} 20 930 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mb4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 420 930 0 1 {name=l78 lab=b_b}
C {lab_pin.sym} 380 900 0 0 {name=l79 lab=qab}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mb5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l81 lab=b_b}
C {lab_pin.sym} 820 930 0 1 {name=l82 lab=b_y2}
C {lab_pin.sym} 780 900 0 0 {name=l83 lab=b_a}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mb6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l85 lab=b_y2}
C {lab_pin.sym} 1220 930 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l87 lab=qab}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=Mb7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1620 930 0 1 {name=l90 lab=qb}
C {lab_pin.sym} 1580 900 0 0 {name=l91 lab=b_b}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=Mb8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 2020 930 0 1 {name=l94 lab=b_z3}
C {lab_pin.sym} 1980 900 0 0 {name=l95 lab=qab}
C {lab_pin.sym} 2020 900 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mb9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=b_z3}
C {lab_pin.sym} 20 1230 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l99 lab=b_b}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Mbr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l101 lab=b_a}
C {lab_pin.sym} 420 1230 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l103 lab=DIVRST}
C {lab_pin.sym} 420 1200 0 1 {name=l104 lab=VSS}
T {reset A low: beats the series pair above it} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Mbr2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 820 1230 0 1 {name=l106 lab=b_b}
C {lab_pin.sym} 780 1200 0 0 {name=l107 lab=rstb}
C {lab_pin.sym} 820 1200 0 1 {name=l108 lab=VDD}
T {reset B high (precharged state); small, no fight} 860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mbr3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l109 lab=qb}
C {lab_pin.sym} 1220 1230 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l111 lab=DIVRST}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=VSS}
T {reset OUT low; no fight once B is high} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPbb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1620 1230 0 1 {name=l114 lab=qbb}
C {lab_pin.sym} 1580 1200 0 0 {name=l115 lab=qb}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 lab=VDD}
T {clock of stage C} 1660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNbb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l117 lab=qbb}
C {lab_pin.sym} 2020 1230 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1980 1200 0 0 {name=l119 lab=qb}
C {lab_pin.sym} 2020 1200 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mc1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 20 1530 0 1 {name=l122 lab=c_x1}
C {lab_pin.sym} -20 1500 0 0 {name=l123 lab=qc}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=VDD}
T {stage C: VCO/16, also CNTCK} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=Mc2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l125 lab=c_x1}
C {lab_pin.sym} 420 1530 0 1 {name=l126 lab=c_a}
C {lab_pin.sym} 380 1500 0 0 {name=l127 lab=qbb}
C {lab_pin.sym} 420 1500 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=Mc3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l129 lab=c_a}
C {lab_pin.sym} 820 1530 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 780 1500 0 0 {name=l131 lab=qc}
C {lab_pin.sym} 820 1500 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Mc4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1220 1530 0 1 {name=l134 lab=c_b}
C {lab_pin.sym} 1180 1500 0 0 {name=l135 lab=qbb}
C {lab_pin.sym} 1220 1500 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=Mc5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l137 lab=c_b}
C {lab_pin.sym} 1620 1530 0 1 {name=l138 lab=c_y2}
C {lab_pin.sym} 1580 1500 0 0 {name=l139 lab=c_a}
C {lab_pin.sym} 1620 1500 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=Mc6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l141 lab=c_y2}
C {lab_pin.sym} 2020 1530 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1980 1500 0 0 {name=l143 lab=qbb}
C {lab_pin.sym} 2020 1500 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mc7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 20 1830 0 1 {name=l146 lab=qc}
C {lab_pin.sym} -20 1800 0 0 {name=l147 lab=c_b}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=Mc8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l149 lab=qc}
C {lab_pin.sym} 420 1830 0 1 {name=l150 lab=c_z3}
C {lab_pin.sym} 380 1800 0 0 {name=l151 lab=qbb}
C {lab_pin.sym} 420 1800 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=Mc9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l153 lab=c_z3}
C {lab_pin.sym} 820 1830 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 780 1800 0 0 {name=l155 lab=c_b}
C {lab_pin.sym} 820 1800 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=Mcr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l157 lab=c_a}
C {lab_pin.sym} 1220 1830 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1180 1800 0 0 {name=l159 lab=DIVRST}
C {lab_pin.sym} 1220 1800 0 1 {name=l160 lab=VSS}
T {reset A low: beats the series pair above it} 1260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=Mcr2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l161 lab=c_b}
C {lab_pin.sym} 1620 1830 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1580 1800 0 0 {name=l163 lab=DIVRST}
C {lab_pin.sym} 1620 1800 0 1 {name=l164 lab=VSS}
T {preload bit: reset B low (stage C's clock qbb is high in reset, so B low is the state just after a toggle to 1); small, no fight} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=Mcr3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 2020 1830 0 1 {name=l166 lab=qc}
C {lab_pin.sym} 1980 1800 0 0 {name=l167 lab=rstb}
C {lab_pin.sym} 2020 1800 0 1 {name=l168 lab=VDD}
T {preload bit: reset OUT high, so the count starts at 4 (qc=1); no fight once B is low} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPcb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 20 2130 0 1 {name=l170 lab=qcb}
C {lab_pin.sym} -20 2100 0 0 {name=l171 lab=qc}
C {lab_pin.sym} 20 2100 0 1 {name=l172 lab=VDD}
T {clock of stage D; also feeds the CNTCK buffer} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MNcb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l173 lab=qcb}
C {lab_pin.sym} 420 2130 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 380 2100 0 0 {name=l175 lab=qc}
C {lab_pin.sym} 420 2100 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=Md1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 820 2130 0 1 {name=l178 lab=d_x1}
C {lab_pin.sym} 780 2100 0 0 {name=l179 lab=qd}
C {lab_pin.sym} 820 2100 0 1 {name=l180 lab=VDD}
T {stage D: VCO/32; from the preload of 4, qd rises 4 D2 rises and falls 12 D2 rises after the release} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=Md2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l181 lab=d_x1}
C {lab_pin.sym} 1220 2130 0 1 {name=l182 lab=d_a}
C {lab_pin.sym} 1180 2100 0 0 {name=l183 lab=qcb}
C {lab_pin.sym} 1220 2100 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=Md3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l185 lab=d_a}
C {lab_pin.sym} 1620 2130 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 1580 2100 0 0 {name=l187 lab=qd}
C {lab_pin.sym} 1620 2100 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=Md4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 2020 2130 0 1 {name=l190 lab=d_b}
C {lab_pin.sym} 1980 2100 0 0 {name=l191 lab=qcb}
C {lab_pin.sym} 2020 2100 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Md5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l193 lab=d_b}
C {lab_pin.sym} 20 2430 0 1 {name=l194 lab=d_y2}
C {lab_pin.sym} -20 2400 0 0 {name=l195 lab=d_a}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=Md6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l197 lab=d_y2}
C {lab_pin.sym} 420 2430 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 380 2400 0 0 {name=l199 lab=qcb}
C {lab_pin.sym} 420 2400 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=Md7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 820 2430 0 1 {name=l202 lab=qd}
C {lab_pin.sym} 780 2400 0 0 {name=l203 lab=d_b}
C {lab_pin.sym} 820 2400 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=Md8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l205 lab=qd}
C {lab_pin.sym} 1220 2430 0 1 {name=l206 lab=d_z3}
C {lab_pin.sym} 1180 2400 0 0 {name=l207 lab=qcb}
C {lab_pin.sym} 1220 2400 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=Md9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l209 lab=d_z3}
C {lab_pin.sym} 1620 2430 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1580 2400 0 0 {name=l211 lab=d_b}
C {lab_pin.sym} 1620 2400 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=Mdr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l213 lab=d_a}
C {lab_pin.sym} 2020 2430 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1980 2400 0 0 {name=l215 lab=DIVRST}
C {lab_pin.sym} 2020 2400 0 1 {name=l216 lab=VSS}
T {reset A low: beats the series pair above it} 2060 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=Mdr2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 20 2730 0 1 {name=l218 lab=d_b}
C {lab_pin.sym} -20 2700 0 0 {name=l219 lab=rstb}
C {lab_pin.sym} 20 2700 0 1 {name=l220 lab=VDD}
T {reset B high (precharged state); small, no fight} 60 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=Mdr3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l221 lab=qd}
C {lab_pin.sym} 420 2730 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 380 2700 0 0 {name=l223 lab=DIVRST}
C {lab_pin.sym} 420 2700 0 1 {name=l224 lab=VSS}
T {reset OUT low; no fight once B is high} 460 2640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 2700 0 0 {name=xen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 2680 0 0 {name=l225 lab=qd}
C {lab_pin.sym} 710 2700 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 710 2720 0 0 {name=l227 lab=rstb}
C {lab_pin.sym} 890 2680 0 1 {name=l228 lab=en}
C {lab_pin.sym} 890 2700 0 1 {name=l229 lab=rstr}
T {arms the retimer at qd's first rise (4 D2 rises after the release): DIV stays low until then, so its first rise follows qd's first fall (12 D2 rises), never the release itself. Static kit flip-flop: it holds for many reference periods} 740 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=Mr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} 1220 2730 0 1 {name=l231 lab=r_x1}
C {lab_pin.sym} 1180 2700 0 0 {name=l232 lab=qd}
C {lab_pin.sym} 1220 2700 0 1 {name=l233 lab=VDD}
T {DIV retimer on qab's rise (every 2nd CK rise, VCO/4): qd changes 0.2 to 0.6 ns after a qab rise, inside the 0.67 to 0.95 ns between two qab rises; DIV is its output r1 through two inverters. A second retimer on D2 is not used: at ss 125 C its data came 0.30 ns after a D2 rise, 0.09 ns before the next at 5.1 GHz, and DIV had a runt pulse each period} 1260 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2700 0 0 {name=Mr2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 1 {name=l234 lab=r_x1}
C {lab_pin.sym} 1620 2730 0 1 {name=l235 lab=r_a}
C {lab_pin.sym} 1580 2700 0 0 {name=l236 lab=qab}
C {lab_pin.sym} 1620 2700 0 1 {name=l237 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=Mr3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l238 lab=r_a}
C {lab_pin.sym} 2020 2730 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1980 2700 0 0 {name=l240 lab=qd}
C {lab_pin.sym} 2020 2700 0 1 {name=l241 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Mr4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 20 3030 0 1 {name=l243 lab=r_b}
C {lab_pin.sym} -20 3000 0 0 {name=l244 lab=qab}
C {lab_pin.sym} 20 3000 0 1 {name=l245 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=Mr5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l246 lab=r_b}
C {lab_pin.sym} 420 3030 0 1 {name=l247 lab=r_y2}
C {lab_pin.sym} 380 3000 0 0 {name=l248 lab=r_a}
C {lab_pin.sym} 420 3000 0 1 {name=l249 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=Mr6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l250 lab=r_y2}
C {lab_pin.sym} 820 3030 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 780 3000 0 0 {name=l252 lab=qab}
C {lab_pin.sym} 820 3000 0 1 {name=l253 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=Mr7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 1220 3030 0 1 {name=l255 lab=r1}
C {lab_pin.sym} 1180 3000 0 0 {name=l256 lab=r_b}
C {lab_pin.sym} 1220 3000 0 1 {name=l257 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=Mr8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l258 lab=r1}
C {lab_pin.sym} 1620 3030 0 1 {name=l259 lab=r_z3}
C {lab_pin.sym} 1580 3000 0 0 {name=l260 lab=qab}
C {lab_pin.sym} 1620 3000 0 1 {name=l261 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=Mr9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l262 lab=r_z3}
C {lab_pin.sym} 2020 3030 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1980 3000 0 0 {name=l264 lab=r_b}
C {lab_pin.sym} 2020 3000 0 1 {name=l265 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=Mrr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l266 lab=r_a}
C {lab_pin.sym} 20 3330 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} -20 3300 0 0 {name=l268 lab=rstr}
C {lab_pin.sym} 20 3300 0 1 {name=l269 lab=VSS}
T {reset A low: beats the series pair above it} 60 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3300 0 0 {name=Mrr2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} 420 3330 0 1 {name=l271 lab=r_b}
C {lab_pin.sym} 380 3300 0 0 {name=l272 lab=en}
C {lab_pin.sym} 420 3300 0 1 {name=l273 lab=VDD}
T {reset B high (precharged state); small, no fight} 460 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=Mrr3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3270 0 1 {name=l274 lab=r1}
C {lab_pin.sym} 820 3330 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 780 3300 0 0 {name=l276 lab=rstr}
C {lab_pin.sym} 820 3300 0 1 {name=l277 lab=VSS}
T {reset OUT low; no fight once B is high} 860 3240 0 0 0.2 0.2 {}
C {cells/div16_out.sym} 2000 3900 0 0 {name=Xout}
C {lab_pin.sym} 1960 3900 0 0 {name=l334 lab=VDD}
C {lab_pin.sym} 1960 3920 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1960 3940 0 0 {name=l336 lab=r1}
C {lab_pin.sym} 1960 3960 0 0 {name=l337 lab=DIV}
T {DIV output stage: two inverters and the wire to the PFD} 2140 3880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1600 4200 0 0 {name=xcnt VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 4200 0 0 {name=l352 lab=qcb}
C {lab_pin.sym} 1640 4200 0 1 {name=l353 lab=cntckb}
T {CNTCK buffer, first stage (kit buffer)} 1540 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4200 0 0 {name=MPcnt l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4170 0 1 {name=l354 lab=VDD}
C {lab_pin.sym} 2020 4230 0 1 {name=l355 lab=CNTCK}
C {lab_pin.sym} 1980 4200 0 0 {name=l356 lab=cntckb}
C {lab_pin.sym} 2020 4200 0 1 {name=l357 lab=VDD}
T {CNTCK = VCO/16 at 312.5 MHz into a logic flip-flop's clock plus wire} 2060 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=MNcnt l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 1 {name=l358 lab=CNTCK}
C {lab_pin.sym} 20 4530 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} -20 4500 0 0 {name=l360 lab=cntckb}
C {lab_pin.sym} 20 4500 0 1 {name=l361 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 4500 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 4470 0 0 {name=l362 lab=CNTCK}
C {lab_pin.sym} 400 4530 0 0 {name=l363 lab=VSS}
T {wire to the logic, about 100 um} 440 4440 0 0 0.2 0.2 {}
