v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta-multiplier (constant gm, rppd) with start-up, VGS-over-R loop for IBVCO and IBBUF, PMOS mirror outputs, rppd ladder; ENA=0 turns all off} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=ENA}
C {opin.sym} -400 -210 0 0 {name=p4 lab=IBCP}
C {opin.sym} -400 -180 0 0 {name=p5 lab=IBVCO}
C {opin.sym} -400 -150 0 0 {name=p6 lab=IBBUF}
C {opin.sym} -400 -120 0 0 {name=p7 lab=IBCMP}
C {opin.sym} -400 -90 0 0 {name=p8 lab=VLO}
C {opin.sym} -400 -60 0 0 {name=p9 lab=VMID}
C {opin.sym} -400 -30 0 0 {name=p10 lab=VHI}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {ENB for the switches; one gate load on ENA} -40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=ENA}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode side of the beta-multiplier; L=2u for matching and low lambda} 360 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=NG}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=NG}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {K=4 copies of MN1: the beta-multiplier ratio} 760 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=PG}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=NG}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=NR}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {12 kOhm (46 squares) sets 10 uA per unit at typical: I ~ 1/(beta R^2), so it follows mobility and R over corners} 1160 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=NR}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit PMOS 4u/2u, 10 uA; long L for output resistance and matching} 1560 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=NG}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS diode of the core, unit} 1960 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=PG}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IBCMP 10 uA: 1 unit} 2360 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 30 0 1 {name=l21 lab=IBCMP}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 2420 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP4 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {IBCP 20 uA: 2 units} 2760 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 30 0 1 {name=l25 lab=IBCP}
C {lab_pin.sym} 2780 0 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 2820 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP5 l=2u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {IBBUF, beta share: 3 units (30 uA)} -40 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 280 0 1 {name=l29 lab=IBBUF}
C {lab_pin.sym} -20 250 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 20 220 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MP6 l=2u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {IBVCO, beta share: 5 units (50 uA)} 360 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 280 0 1 {name=l33 lab=IBVCO}
C {lab_pin.sym} 380 250 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 420 220 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 420 250 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ENA=0: PG to VDD, every mirror off} 760 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 280 0 1 {name=l37 lab=PG}
C {lab_pin.sym} 780 250 0 0 {name=l38 lab=ENA}
C {lab_pin.sym} 820 220 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 820 250 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ENA=0: NG to VSS, core off} 1160 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=NG}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MP8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up (sub-uA) of the start-up sense node X} 1560 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 280 0 1 {name=l45 lab=X}
C {lab_pin.sym} 1580 250 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 1620 220 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1620 250 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core running (NG up): X low, start-up off} 1960 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 220 0 1 {name=l49 lab=X}
C {lab_pin.sym} 1980 250 0 0 {name=l50 lab=NG}
C {lab_pin.sym} 2020 280 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick: current from PG into NG while NG is low} 2360 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 220 0 1 {name=l53 lab=PG}
C {lab_pin.sym} 2380 250 0 0 {name=l54 lab=X}
C {lab_pin.sym} 2420 280 0 1 {name=l55 lab=NG}
C {lab_pin.sym} 2420 250 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 250 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ENA=0: X low so MN5 cannot join PG and NG} 2760 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 220 0 1 {name=l57 lab=X}
C {lab_pin.sym} 2780 250 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 2820 280 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2820 250 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder switch; Ron ~ 0.1 % of the ladder} -40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 530 0 1 {name=l61 lab=LT}
C {lab_pin.sym} -20 500 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 20 470 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RL1 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {ladder unit 12 kOhm (46 squares); 20 equal units: 0.35/0.5/0.65 exact; 240 kOhm, 5 uA} 360 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 470 0 0 {name=l65 lab=L1}
C {lab_pin.sym} 400 530 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RL2 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l67 lab=L2}
C {lab_pin.sym} 800 530 0 0 {name=l68 lab=L1}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RL3 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l69 lab=L3}
C {lab_pin.sym} 1200 530 0 0 {name=l70 lab=L2}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RL4 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l71 lab=L4}
C {lab_pin.sym} 1600 530 0 0 {name=l72 lab=L3}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=RL5 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l73 lab=L5}
C {lab_pin.sym} 2000 530 0 0 {name=l74 lab=L4}
C {sg13g2_pr/rppd.sym} 2400 500 0 0 {name=RL6 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 470 0 0 {name=l75 lab=L6}
C {lab_pin.sym} 2400 530 0 0 {name=l76 lab=L5}
C {sg13g2_pr/rppd.sym} 2800 500 0 0 {name=RL7 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 470 0 0 {name=l77 lab=VLO}
C {lab_pin.sym} 2800 530 0 0 {name=l78 lab=L6}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=RL8 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 720 0 0 {name=l79 lab=L8}
C {lab_pin.sym} 0 780 0 0 {name=l80 lab=VLO}
C {sg13g2_pr/rppd.sym} 400 750 0 0 {name=RL9 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 720 0 0 {name=l81 lab=L9}
C {lab_pin.sym} 400 780 0 0 {name=l82 lab=L8}
C {sg13g2_pr/rppd.sym} 800 750 0 0 {name=RL10 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 720 0 0 {name=l83 lab=VMID}
C {lab_pin.sym} 800 780 0 0 {name=l84 lab=L9}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=RL11 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 720 0 0 {name=l85 lab=L11}
C {lab_pin.sym} 1200 780 0 0 {name=l86 lab=VMID}
C {sg13g2_pr/rppd.sym} 1600 750 0 0 {name=RL12 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 720 0 0 {name=l87 lab=L12}
C {lab_pin.sym} 1600 780 0 0 {name=l88 lab=L11}
C {sg13g2_pr/rppd.sym} 2000 750 0 0 {name=RL13 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 720 0 0 {name=l89 lab=VHI}
C {lab_pin.sym} 2000 780 0 0 {name=l90 lab=L12}
C {sg13g2_pr/rppd.sym} 2400 750 0 0 {name=RL14 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 720 0 0 {name=l91 lab=L14}
C {lab_pin.sym} 2400 780 0 0 {name=l92 lab=VHI}
C {sg13g2_pr/rppd.sym} 2800 750 0 0 {name=RL15 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 720 0 0 {name=l93 lab=L15}
C {lab_pin.sym} 2800 780 0 0 {name=l94 lab=L14}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RL16 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l95 lab=L16}
C {lab_pin.sym} 0 1030 0 0 {name=l96 lab=L15}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RL17 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l97 lab=L17}
C {lab_pin.sym} 400 1030 0 0 {name=l98 lab=L16}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RL18 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=l99 lab=L18}
C {lab_pin.sym} 800 1030 0 0 {name=l100 lab=L17}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RL19 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l101 lab=L19}
C {lab_pin.sym} 1200 1030 0 0 {name=l102 lab=L18}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RL20 w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l103 lab=LT}
C {lab_pin.sym} 1600 1030 0 0 {name=l104 lab=L19}
C {sg13g2_pr/cap_cpara.sym} 2000 1000 0 0 {name=CWIBCP model=cparasitic C=10f spiceprefix=X}
T {wire load: a route of ~100 um to the block} 1960 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 970 0 0 {name=l105 lab=IBCP}
C {lab_pin.sym} 2000 1030 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 1000 0 0 {name=CWIBVCO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l107 lab=IBVCO}
C {lab_pin.sym} 2400 1030 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 1000 0 0 {name=CWIBBUF model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 970 0 0 {name=l109 lab=IBBUF}
C {lab_pin.sym} 2800 1030 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CWIBCMP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l111 lab=IBCMP}
C {lab_pin.sym} 0 1280 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1250 0 0 {name=CWVLO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1220 0 0 {name=l113 lab=VLO}
C {lab_pin.sym} 400 1280 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1250 0 0 {name=CWVMID model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1220 0 0 {name=l115 lab=VMID}
C {lab_pin.sym} 800 1280 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1250 0 0 {name=CWVHI model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l117 lab=VHI}
C {lab_pin.sym} 1200 1280 0 0 {name=l118 lab=VSS}
T {VGS-over-R loop: its current falls with heat as the beta-multiplier's rises; IBVCO and IBBUF take both (IBVCO 0.83 to 1.23 of typical over the specification's ranges, against 0.63 to 1.75 from the beta-multiplier alone)} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of the loop, unit as MP2} -40 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 1 {name=l119 lab=PC}
C {lab_pin.sym} -20 1500 0 0 {name=l120 lab=PC}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy into MNA} 360 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1530 0 1 {name=l123 lab=CY}
C {lab_pin.sym} 380 1500 0 0 {name=l124 lab=PC}
C {lab_pin.sym} 420 1470 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 420 1500 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNA l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide: VGS near threshold, the falling term} 760 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1470 0 1 {name=l127 lab=CY}
C {lab_pin.sym} 780 1500 0 0 {name=l128 lab=CX}
C {lab_pin.sym} 820 1530 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower that closes the loop on RC} 1160 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l131 lab=PC}
C {lab_pin.sym} 1180 1500 0 0 {name=l132 lab=CY}
C {lab_pin.sym} 1220 1530 0 1 {name=l133 lab=CX}
C {lab_pin.sym} 1220 1500 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=RC w=0.5e-6 l=56u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {112 squares, about 29 kOhm: VGS(MNA)/RC = 9.2 uA a unit, IBVCO 96 uA at typical, so the tail stays within 5 mA at fast} 1560 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1470 0 0 {name=l135 lab=CX}
C {lab_pin.sym} 1600 1530 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MP10 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {IBBUF, loop share: 2 units (18 uA)} 1960 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1530 0 1 {name=l137 lab=IBBUF}
C {lab_pin.sym} 1980 1500 0 0 {name=l138 lab=PC}
C {lab_pin.sym} 2020 1470 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 2020 1500 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=MP11 l=2u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {IBVCO, loop share: 5 units (46 uA)} 2360 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1530 0 1 {name=l141 lab=IBVCO}
C {lab_pin.sym} 2380 1500 0 0 {name=l142 lab=PC}
C {lab_pin.sym} 2420 1470 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2420 1500 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ENA=0: PC to VDD, loop off} 2760 1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1530 0 1 {name=l145 lab=PC}
C {lab_pin.sym} 2780 1500 0 0 {name=l146 lab=ENA}
C {lab_pin.sym} 2820 1470 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2820 1500 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ENA=0: CY low, MNB off} -40 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1720 0 1 {name=l149 lab=CY}
C {lab_pin.sym} -20 1750 0 0 {name=l150 lab=ENB}
C {lab_pin.sym} 20 1780 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 20 1750 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1750 0 0 {name=MP13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up (sub-uA) of SX} 360 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1780 0 1 {name=l153 lab=SX}
C {lab_pin.sym} 380 1750 0 0 {name=l154 lab=ENB}
C {lab_pin.sym} 420 1720 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 420 1750 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=MN8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {loop running (CX up): SX low} 760 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1720 0 1 {name=l157 lab=SX}
C {lab_pin.sym} 780 1750 0 0 {name=l158 lab=CX}
C {lab_pin.sym} 820 1780 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 820 1750 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=MN9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick from PC into CX} 1160 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1720 0 1 {name=l161 lab=PC}
C {lab_pin.sym} 1180 1750 0 0 {name=l162 lab=SX}
C {lab_pin.sym} 1220 1780 0 1 {name=l163 lab=CX}
C {lab_pin.sym} 1220 1750 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1750 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ENA=0: SX low, no kick} 1560 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1720 0 1 {name=l165 lab=SX}
C {lab_pin.sym} 1580 1750 0 0 {name=l166 lab=ENB}
C {lab_pin.sym} 1620 1780 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1620 1750 0 1 {name=l168 lab=VSS}
