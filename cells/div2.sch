v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: TSPC divide-by-2 of the VCO clock (4.2 to 6.0 GHz); DIVRST=1 holds Q high, D2 high; the first D2 rise comes at the second CK rise after the release} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=CK}
C {opin.sym} -400 -270 0 0 {name=p4 lab=D2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=DIVRST}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mt1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=t_x1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=q}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {toggle: OUT fed back to D. Widths that divide 4.2 to 6.0 GHz at ss 125 C 1.14 V and ff -40 C 1.26 V} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mt2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=t_x1}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=t_a}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=CK}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mt3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=t_a}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=q}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mt4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=t_b}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mt5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=t_b}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=t_a}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {ratioed second stage (no clocked foot): one device less in B's discharge path; a plain TSPC stage failed above 5.5 GHz at ss 125 C} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mt7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=q}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=t_b}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mt8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=q}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=t_z3}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=CK}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mt9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=t_z3}
C {lab_pin.sym} 420 330 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=t_b}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mtr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=t_a}
C {lab_pin.sym} 820 330 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l35 lab=DIVRST}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {reset A low: beats the series pair above it} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mtr2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=t_b}
C {lab_pin.sym} 1220 330 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l39 lab=DIVRST}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
T {reset B low, so OUT's pull-down stays off while CK runs: 1u beats the 1u PMOS precharge in each CK-low half} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=Mtr3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1620 330 0 1 {name=l42 lab=q}
C {lab_pin.sym} 1580 300 0 0 {name=l43 lab=rstb}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VDD}
T {reset OUT high (D2 high in reset): after the release D2 first falls at the first CK rise and first rises at the second, a VCO cycle later, so div16 is out of reset before the first D2 rise (with OUT low in reset div16 missed it at some release phases); no fight once B is low} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPrb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2020 330 0 1 {name=l46 lab=rstb}
C {lab_pin.sym} 1980 300 0 0 {name=l47 lab=DIVRST}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VDD}
T {reset complement, static, not timing critical} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNrb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=rstb}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=DIVRST}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPo1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 420 630 0 1 {name=l54 lab=qb}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=q}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
T {first buffer: small so the dynamic node q stays lightly loaded} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNo1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=qb}
C {lab_pin.sym} 820 630 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l59 lab=q}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPo2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1220 630 0 1 {name=l62 lab=D2}
C {lab_pin.sym} 1180 600 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VDD}
T {drives div16's clock pins (about 10 fF) plus wire at 3 GHz with short edges} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNo2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=D2}
C {lab_pin.sym} 1620 630 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1580 600 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l69 lab=D2}
C {lab_pin.sym} 2000 630 0 0 {name=l70 lab=VSS}
T {wire to div16, about 50 um} 2040 540 0 0 0.2 0.2 {}
