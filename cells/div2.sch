v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: static CML divide-by-2 (master and slave latches) clocked by CKDIV through an AC coupling, a differential-to-single-ended stage and a NAND with the reset to D2; DIVRST=1 holds D2 high} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=CK}
C {opin.sym} -400 -270 0 0 {name=p4 lab=D2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=DIVRST}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rref w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nb}
T {bias reference, about 0.1 mA at slow} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mref l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mt1 l=0.3u w=4u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 820 30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VSS}
T {latch tails, four times the reference} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mt2 l=0.3u w=4u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=t2}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rv1 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=vck}
T {clock pair bias at 0.75 vdd: the clock pairs need that much to keep the tails out of triode} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=Rv2 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=vck}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cv model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=vck}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=Cck model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l21 lab=CK}
C {lab_pin.sym} 400 330 0 0 {name=l22 lab=ckp}
T {CKDIV is AC-coupled, so a partial swing at 6 GHz at slow still steers the clock pairs} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rck w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l23 lab=vck}
C {lab_pin.sym} 800 330 0 0 {name=l24 lab=ckp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mc1a l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=a1}
C {lab_pin.sym} 1220 330 0 1 {name=l26 lab=t1}
C {lab_pin.sym} 1180 300 0 0 {name=l27 lab=ckp}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=VSS}
T {master tracks while ckp is above vck} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mc1b l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l29 lab=b1}
C {lab_pin.sym} 1620 330 0 1 {name=l30 lab=t1}
C {lab_pin.sym} 1580 300 0 0 {name=l31 lab=vck}
C {lab_pin.sym} 1620 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=Md1p l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l33 lab=mn}
C {lab_pin.sym} 2020 330 0 1 {name=l34 lab=a1}
C {lab_pin.sym} 1980 300 0 0 {name=l35 lab=sn}
C {lab_pin.sym} 2020 300 0 1 {name=l36 lab=VSS}
T {slave's outputs crossed: the toggle} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Md1n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=mp}
C {lab_pin.sym} 20 630 0 1 {name=l38 lab=a1}
C {lab_pin.sym} -20 600 0 0 {name=l39 lab=sp}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mh1p l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=mn}
C {lab_pin.sym} 420 630 0 1 {name=l42 lab=b1}
C {lab_pin.sym} 380 600 0 0 {name=l43 lab=mp}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=VSS}
T {hold pair} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mh1n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l45 lab=mp}
C {lab_pin.sym} 820 630 0 1 {name=l46 lab=b1}
C {lab_pin.sym} 780 600 0 0 {name=l47 lab=mn}
C {lab_pin.sym} 820 600 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=Rl1p w=2e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1200 630 0 0 {name=l50 lab=mp}
T {loads: about 0.5 V swing at slow} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=Rl1n w=2e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1600 630 0 0 {name=l52 lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Mc2a l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l53 lab=a2}
C {lab_pin.sym} 2020 630 0 1 {name=l54 lab=t2}
C {lab_pin.sym} 1980 600 0 0 {name=l55 lab=vck}
C {lab_pin.sym} 2020 600 0 1 {name=l56 lab=VSS}
T {slave tracks while ckp is below vck} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mc2b l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l57 lab=b2}
C {lab_pin.sym} 20 930 0 1 {name=l58 lab=t2}
C {lab_pin.sym} -20 900 0 0 {name=l59 lab=ckp}
C {lab_pin.sym} 20 900 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=Md2p l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l61 lab=sn}
C {lab_pin.sym} 420 930 0 1 {name=l62 lab=a2}
C {lab_pin.sym} 380 900 0 0 {name=l63 lab=mp}
C {lab_pin.sym} 420 900 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Md2n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l65 lab=sp}
C {lab_pin.sym} 820 930 0 1 {name=l66 lab=a2}
C {lab_pin.sym} 780 900 0 0 {name=l67 lab=mn}
C {lab_pin.sym} 820 900 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mh2p l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l69 lab=sn}
C {lab_pin.sym} 1220 930 0 1 {name=l70 lab=b2}
C {lab_pin.sym} 1180 900 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 1220 900 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=Mh2n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l73 lab=sp}
C {lab_pin.sym} 1620 930 0 1 {name=l74 lab=b2}
C {lab_pin.sym} 1580 900 0 0 {name=l75 lab=sn}
C {lab_pin.sym} 1620 900 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=Rl2p w=2e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2000 930 0 0 {name=l78 lab=sp}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rl2n w=2e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 0 1230 0 0 {name=l80 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Mr1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l81 lab=mn}
C {lab_pin.sym} 420 1230 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l83 lab=DIVRST}
C {lab_pin.sym} 420 1200 0 1 {name=l84 lab=VSS}
T {reset: mn and sn low, so D2 first falls at the first CK fall after the release and first rises at the second, a VCO cycle later than with mp and sp low; that keeps div16's preload centred (bench div16_first)} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mr2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l85 lab=sn}
C {lab_pin.sym} 820 1230 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l87 lab=DIVRST}
C {lab_pin.sym} 820 1200 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mr1d l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l89 lab=mp}
C {lab_pin.sym} 1220 1230 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l92 lab=VSS}
T {off; loads mp and sp as the reset switches load mn and sn} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=Mr2d l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l93 lab=sp}
C {lab_pin.sym} 1620 1230 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=Mt3 l=0.3u w=4u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l97 lab=t3}
C {lab_pin.sym} 2020 1230 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1980 1200 0 0 {name=l99 lab=nb}
C {lab_pin.sym} 2020 1200 0 1 {name=l100 lab=VSS}
T {converter, DC-coupled: an AC-coupled inverter here took 2 ns after the release to start} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mcp l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l101 lab=cm}
C {lab_pin.sym} 20 1530 0 1 {name=l102 lab=t3}
C {lab_pin.sym} -20 1500 0 0 {name=l103 lab=sp}
C {lab_pin.sym} 20 1500 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Mcn l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l105 lab=co}
C {lab_pin.sym} 420 1530 0 1 {name=l106 lab=t3}
C {lab_pin.sym} 380 1500 0 0 {name=l107 lab=sn}
C {lab_pin.sym} 420 1500 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=Mpm l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 820 1530 0 1 {name=l110 lab=cm}
C {lab_pin.sym} 780 1500 0 0 {name=l111 lab=cm}
C {lab_pin.sym} 820 1500 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Mpo l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1220 1530 0 1 {name=l114 lab=co}
C {lab_pin.sym} 1180 1500 0 0 {name=l115 lab=cm}
C {lab_pin.sym} 1220 1500 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=Nc3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l117 lab=c3o}
C {lab_pin.sym} 1620 1530 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1580 1500 0 0 {name=l119 lab=co}
C {lab_pin.sym} 1620 1500 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=Pc3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2020 1530 0 1 {name=l122 lab=c3o}
C {lab_pin.sym} 1980 1500 0 0 {name=l123 lab=co}
C {lab_pin.sym} 2020 1500 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Nrb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l125 lab=rstb}
C {lab_pin.sym} 20 1830 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l127 lab=DIVRST}
C {lab_pin.sym} 20 1800 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=Prb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 420 1830 0 1 {name=l130 lab=rstb}
C {lab_pin.sym} 380 1800 0 0 {name=l131 lab=DIVRST}
C {lab_pin.sym} 420 1800 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=Nd1 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l133 lab=D2}
C {lab_pin.sym} 820 1830 0 1 {name=l134 lab=nd}
C {lab_pin.sym} 780 1800 0 0 {name=l135 lab=c3o}
C {lab_pin.sym} 820 1800 0 1 {name=l136 lab=VSS}
T {D2 = NAND(c3o, rstb): high in reset; drives div16's clock pins and wire} 840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=Nd2 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l137 lab=nd}
C {lab_pin.sym} 1220 1830 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1180 1800 0 0 {name=l139 lab=rstb}
C {lab_pin.sym} 1220 1800 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=Pd1 l=0.13u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1620 1830 0 1 {name=l142 lab=D2}
C {lab_pin.sym} 1580 1800 0 0 {name=l143 lab=c3o}
C {lab_pin.sym} 1620 1800 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=Pd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2020 1830 0 1 {name=l146 lab=D2}
C {lab_pin.sym} 1980 1800 0 0 {name=l147 lab=rstb}
C {lab_pin.sym} 2020 1800 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l149 lab=D2}
C {lab_pin.sym} 0 2130 0 0 {name=l150 lab=VSS}
T {wire to div16, about 50 um} 40 2040 0 0 0.2 0.2 {}
