v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=CB4}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=CB3}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=CB2}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=CB1}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=CB0}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=FB6}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=FB5}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=FB4}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=FB3}
C {ipin.sym} -600 20 0 0 {name=p15 lab=FB2}
C {ipin.sym} -600 50 0 0 {name=p16 lab=FB1}
C {ipin.sym} -600 80 0 0 {name=p17 lab=FB0}
C {iopin.sym} -600 110 0 0 {name=p18 lab=IBVCO}
C {ipin.sym} -600 140 0 0 {name=p19 lab=VCOEN}
C {iopin.sym} -600 170 0 0 {name=p20 lab=CT}
T {vco: NMOS cross-coupled LC oscillator with feedback injection. The coil (P N CT) is outside the cell: P=OUTP, N=OUTN, CT=CT, which the cell feeds from VDD through RCT.} -600 -700 0 0 0.25 0.25 {}
T {Feedback injection (M3/M4): two diode-connected NMOS in anti-parallel between the outputs. When the outputs part by more than a threshold, the one whose gate/drain is on the rising output conducts and injects a current from the rising output into the falling one. That lifts the falling output's trough, so the switching device on that side (M1 or M2) stays out of deep triode, and it clamps the swing. Remove M3 and M4 (nothing else changes) for the comparison without feedback injection.} -600 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=180u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=OUTN}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=VSS}
T {switching pair, minimum length: w=180u runs it near moderate inversion, where 2.2 mA gives about twice the gm that the tank's loss needs at CB 31, VCTRL 0.3 V, slow} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M2 l=0.13u w=180u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} -20 140 0 0 {name=l8 lab=OUTP}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 20 140 0 0 {name=l10 lab=VSS}
T {equal to M1} 80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} -20 280 0 0 {name=l12 lab=OUTN}
C {lab_pin.sym} 20 310 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 20 280 0 0 {name=l14 lab=VSS}
T {feedback injection OUTN->OUTP when OUTN rises: w=6u limits the swing at the fast corner (wider: smaller swing, slower start at the slow corner)} 80 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} -20 420 0 0 {name=l16 lab=OUTP}
C {lab_pin.sym} 20 450 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 20 420 0 0 {name=l18 lab=VSS}
T {feedback injection OUTP->OUTN, equal to M3} 80 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MT l=0.26u w=192u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l19 lab=TM}
C {lab_pin.sym} -20 560 0 0 {name=l20 lab=TG}
C {lab_pin.sym} 20 590 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 20 560 0 0 {name=l22 lab=VSS}
T {tail, 2x minimum length: 192u against MD's 4u mirrors IBVCO by 48: within 5 mA where the bias cell's IBVCO is highest (ff, 1.14 V, 125 C; 194u was not) while the slow corner keeps its amplitude and 2x start-up margin; wide for a low saturation voltage under TAIL at the slow corner. It conducts whether or not VCOEN is high} 80 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MEN l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} -20 700 0 0 {name=l24 lab=ENA}
C {lab_pin.sym} 20 730 0 0 {name=l25 lab=TM}
C {lab_pin.sym} 20 700 0 0 {name=l26 lab=VSS}
T {steers the tail current into the pair while VCOEN is high; w=200u drops ~100 mV at slow, where its source sits only 0.4 V above VSS} 80 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MDUM l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l27 lab=CT}
C {lab_pin.sym} -20 840 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 20 870 0 0 {name=l29 lab=TM}
C {lab_pin.sym} 20 840 0 0 {name=l30 lab=VSS}
T {dummy branch while VCOEN is low: w=60u holds TM within ~0.1 V of its level with the pair running, so MT's drain barely moves when the current changes over. Its drain is on CT, so RCT carries the tail current in both states and the tank's DC level does not step at the enable (a step that the varactor gates' couplings would take several ns to recover)} 80 820 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -300 700 0 0 {name=XDL VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -340 700 0 0 {name=l31 lab=VCOEN}
C {lab_pin.sym} -260 700 0 0 {name=l32 lab=END}
T {delayed VCOEN (the kit's longest delay cell): the steering devices overlap by this delay at both edges, which outlasts ENA's rise and TAIL's discharge (~0.4 ns at tt)} -300 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_2.sym} -300 820 0 0 {name=XOR VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -360 800 0 0 {name=l31b lab=VCOEN}
C {lab_pin.sym} -360 840 0 0 {name=l31c lab=END}
C {lab_pin.sym} -240 820 0 0 {name=l31d lab=ENO}
T {MEN turns on with VCOEN and off only after the delay} -300 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} -300 920 0 0 {name=XBA VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -340 920 0 0 {name=l31e lab=ENO}
C {lab_pin.sym} -260 920 0 0 {name=l31f lab=ENA}
T {drives MEN's 200u gate: a buf_4 took 0.3 ns, longer than the delay} -300 880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} -300 1020 0 0 {name=XNA VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -360 1000 0 0 {name=l31g lab=VCOEN}
C {lab_pin.sym} -360 1040 0 0 {name=l31h lab=END}
C {lab_pin.sym} -240 1020 0 0 {name=l31i lab=ENB}
T {MDUM turns off only after the delay and on with VCOEN's fall: the tail current always has a path, so TM never collapses and MT's drain cannot pull TG} -300 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MD l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l33 lab=IBVCO}
C {lab_pin.sym} -20 1050 0 0 {name=l34 lab=IBVCO}
C {lab_pin.sym} 20 1080 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1050 0 0 {name=l36 lab=VSS}
T {diode that ends IBVCO (about 100 uA from the bias cell), same length as MT} 80 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=RF w=0.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l35b lab=IBVCO}
C {lab_pin.sym} 0 1150 0 0 {name=l36b lab=TG}
T {tail gate filter (~1.1 kohm) with CF, corner ~80 MHz. Kept low because the oscillation's start lifts TG ~3 mV
and the frequency follows TG at ~1 MHz a mV (21 kohm took 25 ns to settle it)} 80 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1260 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1230 0 0 {name=l37 lab=TG}
C {lab_pin.sym} 0 1290 0 0 {name=l38 lab=VSS}
T {tail gate filter MIM (~0.6 pF)} 80 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1330 0 0 {name=RL0 w=0.5e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1300 0 0 {name=l39a lab=VDD}
C {lab_pin.sym} 0 1360 0 0 {name=l40a lab=VB3}
T {bias ladder of the varactor slices (~62 kohm, ~19 uA): VB3 = 0.95 vdd} 80 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RL1 w=0.5e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l39 lab=VB3}
C {lab_pin.sym} 0 1430 0 0 {name=l40 lab=VB2}
T {VB2 = 0.8 vdd} 80 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=RL2 w=0.5e-6 l=26.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l41 lab=VB2}
C {lab_pin.sym} 0 1570 0 0 {name=l42 lab=VB1}
T {VB1 = 0.58 vdd} 80 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1680 0 0 {name=RL3 w=0.5e-6 l=69.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1650 0 0 {name=l43 lab=VB1}
C {lab_pin.sym} 0 1710 0 0 {name=l44 lab=VSS}
T {bottom of the ladder} 80 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1820 0 0 {name=MV0P l=0.5u w=9.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 1790 0 0 {name=l45 lab=VCTRL}
C {lab_pin.sym} -20 1820 0 0 {name=l46 lab=G0P}
C {lab_pin.sym} 20 1850 0 0 {name=l47 lab=VCTRL}
C {lab_pin.sym} 20 1820 0 0 {name=l48 lab=VSS}
T {varactor slice 0 (rfmode=1), gate bias VB3: its C-V step sits near VCTRL = V(VB3) - 0.4 V; the slices' steps are staggered so Kvco stays within +-8 % over the lock window. w=9.1u, twice slices 1 and 2, because its small coupling MIM passes only part of its swing} 80 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1960 0 0 {name=MV0N l=0.5u w=9.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 1930 0 0 {name=l49 lab=VCTRL}
C {lab_pin.sym} -20 1960 0 0 {name=l50 lab=G0N}
C {lab_pin.sym} 20 1990 0 0 {name=l51 lab=VCTRL}
C {lab_pin.sym} 20 1960 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 1880 0 0 {name=CC0P model=cap_cmim w=4.93e-6 l=4.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 1850 0 0 {name=l45a lab=OUTP}
C {lab_pin.sym} -300 1910 0 0 {name=l46a lab=G0P}
T {coupling MIM (~37 fF), about half the slice's largest capacitance: the gate then swings about half the tank, so VB3 can sit at 0.95 vdd with the gate under 1.5 V to the substrate, and the slice's step lands at the top of the lock window} -180 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 1900 0 0 {name=RB0P w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 1870 0 0 {name=l47a lab=G0P}
C {lab_pin.sym} -300 1930 0 0 {name=l48a lab=VB3}
T {gate bias (~20 kohm, far above the tank's ~150 ohm a side)} -180 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 2020 0 0 {name=CC0N model=cap_cmim w=4.93e-6 l=4.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 1990 0 0 {name=l49a lab=OUTN}
C {lab_pin.sym} -300 2050 0 0 {name=l50a lab=G0N}
T {equal to CC0P} -180 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 2040 0 0 {name=RB0N w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 2010 0 0 {name=l51a lab=G0N}
C {lab_pin.sym} -300 2070 0 0 {name=l52a lab=VB3}
T {equal to RB0P} -180 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CC1P model=cap_cmim w=9.38e-6 l=9.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 0 2130 0 0 {name=l54 lab=G1P}
T {coupling MIM (~130 fF), ~3x the slice's largest capacitance} 80 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2240 0 0 {name=RB1P w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2210 0 0 {name=l55 lab=G1P}
C {lab_pin.sym} 0 2270 0 0 {name=l56 lab=VB2}
T {rppd that biases the slice's gate (~20 kohm, >> the tank's 170 ohm a side)} 80 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 2380 0 0 {name=MV1P l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 2350 0 0 {name=l57 lab=VCTRL}
C {lab_pin.sym} -20 2380 0 0 {name=l58 lab=G1P}
C {lab_pin.sym} 20 2410 0 0 {name=l59 lab=VCTRL}
C {lab_pin.sym} 20 2380 0 0 {name=l60 lab=VSS}
T {varactor slice 1, gate bias VB2: w=4.5u, with slices 0 and 2 Kvco is ~74 MHz/V, what the coarse bank's range needs} 80 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2520 0 0 {name=CC1N model=cap_cmim w=9.38e-6 l=9.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2490 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 0 2550 0 0 {name=l62 lab=G1N}
T {coupling MIM (~130 fF), ~3x the slice's largest capacitance} 80 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2660 0 0 {name=RB1N w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2630 0 0 {name=l63 lab=G1N}
C {lab_pin.sym} 0 2690 0 0 {name=l64 lab=VB2}
T {rppd that biases the slice's gate (~20 kohm, >> the tank's 170 ohm a side)} 80 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 2800 0 0 {name=MV1N l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 2770 0 0 {name=l65 lab=VCTRL}
C {lab_pin.sym} -20 2800 0 0 {name=l66 lab=G1N}
C {lab_pin.sym} 20 2830 0 0 {name=l67 lab=VCTRL}
C {lab_pin.sym} 20 2800 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2940 0 0 {name=CC2P model=cap_cmim w=9.38e-6 l=9.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2910 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 0 2970 0 0 {name=l70 lab=G2P}
T {coupling MIM (~130 fF), ~3x the slice's largest capacitance} 80 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3080 0 0 {name=RB2P w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3050 0 0 {name=l71 lab=G2P}
C {lab_pin.sym} 0 3110 0 0 {name=l72 lab=VB1}
T {rppd that biases the slice's gate (~20 kohm, >> the tank's 170 ohm a side)} 80 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 3220 0 0 {name=MV2P l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 3190 0 0 {name=l73 lab=VCTRL}
C {lab_pin.sym} -20 3220 0 0 {name=l74 lab=G2P}
C {lab_pin.sym} 20 3250 0 0 {name=l75 lab=VCTRL}
C {lab_pin.sym} 20 3220 0 0 {name=l76 lab=VSS}
T {varactor slice 2, gate bias VB1, equal to slice 1} 80 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3360 0 0 {name=CC2N model=cap_cmim w=9.38e-6 l=9.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3330 0 0 {name=l77 lab=OUTN}
C {lab_pin.sym} 0 3390 0 0 {name=l78 lab=G2N}
T {coupling MIM (~130 fF), ~3x the slice's largest capacitance} 80 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3500 0 0 {name=RB2N w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3470 0 0 {name=l79 lab=G2N}
C {lab_pin.sym} 0 3530 0 0 {name=l80 lab=VB1}
T {rppd that biases the slice's gate (~20 kohm, >> the tank's 170 ohm a side)} 80 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 3640 0 0 {name=MV2N l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 3610 0 0 {name=l81 lab=VCTRL}
C {lab_pin.sym} -20 3640 0 0 {name=l82 lab=G2N}
C {lab_pin.sym} 20 3670 0 0 {name=l83 lab=VCTRL}
C {lab_pin.sym} 20 3640 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3780 0 0 {name=CFIX model=cap_cmim w=13.5e-6 l=13.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3750 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 0 3810 0 0 {name=l86 lab=OUTN}
T {fixed tank capacitance (~0.28 pF): places the bank's range between the slow and fast corners' ends, about equal margins to 4.90 and 5.10 GHz} 80 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3920 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3890 0 0 {name=l87 lab=OUTP}
C {lab_pin.sym} 0 3950 0 0 {name=l88 lab=VSS}
T {wire load: ~150 um of top metal to the coil and the output buffer} 80 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4060 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 4030 0 0 {name=l89 lab=OUTN}
C {lab_pin.sym} 0 4090 0 0 {name=l90 lab=VSS}
T {as CWP} 80 4040 0 0 0.2 0.2 {}
C {cells/vco_coarse.sym} 0 4200 0 0 {name=XC0}
C {lab_pin.sym} -40 4200 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} -40 4220 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} -40 4240 0 0 {name=l93 lab=OUTP}
C {lab_pin.sym} -40 4260 0 0 {name=l94 lab=OUTN}
C {lab_pin.sym} -40 4280 0 0 {name=l95 lab=CB0}
T {coarse bank CB0: 1 unit cell(s) of weight 1} 80 4180 0 0 0.2 0.2 {}
C {cells/vco_coarse.sym} 0 4460 0 0 {name=XC1}
C {lab_pin.sym} -40 4460 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} -40 4480 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} -40 4500 0 0 {name=l98 lab=OUTP}
C {lab_pin.sym} -40 4520 0 0 {name=l99 lab=OUTN}
C {lab_pin.sym} -40 4540 0 0 {name=l100 lab=CB1}
T {coarse bank CB1: 2 unit cell(s) of weight 1} 80 4440 0 0 0.2 0.2 {}
C {cells/vco_coarse.sym} 0 4720 0 0 {name=XC2}
C {lab_pin.sym} -40 4720 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} -40 4740 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} -40 4760 0 0 {name=l103 lab=OUTP}
C {lab_pin.sym} -40 4780 0 0 {name=l104 lab=OUTN}
C {lab_pin.sym} -40 4800 0 0 {name=l105 lab=CB1}
C {cells/vco_coarse.sym} 0 4980 0 0 {name=XC3}
C {lab_pin.sym} -40 4980 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} -40 5000 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} -40 5020 0 0 {name=l108 lab=OUTP}
C {lab_pin.sym} -40 5040 0 0 {name=l109 lab=OUTN}
C {lab_pin.sym} -40 5060 0 0 {name=l110 lab=CB2}
T {coarse bank CB2: 4 unit cell(s) of weight 1} 80 4960 0 0 0.2 0.2 {}
C {cells/vco_coarse.sym} 0 5240 0 0 {name=XC4}
C {lab_pin.sym} -40 5240 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} -40 5260 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} -40 5280 0 0 {name=l113 lab=OUTP}
C {lab_pin.sym} -40 5300 0 0 {name=l114 lab=OUTN}
C {lab_pin.sym} -40 5320 0 0 {name=l115 lab=CB2}
C {cells/vco_coarse.sym} 0 5500 0 0 {name=XC5}
C {lab_pin.sym} -40 5500 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} -40 5520 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} -40 5540 0 0 {name=l118 lab=OUTP}
C {lab_pin.sym} -40 5560 0 0 {name=l119 lab=OUTN}
C {lab_pin.sym} -40 5580 0 0 {name=l120 lab=CB2}
C {cells/vco_coarse.sym} 0 5760 0 0 {name=XC6}
C {lab_pin.sym} -40 5760 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} -40 5780 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} -40 5800 0 0 {name=l123 lab=OUTP}
C {lab_pin.sym} -40 5820 0 0 {name=l124 lab=OUTN}
C {lab_pin.sym} -40 5840 0 0 {name=l125 lab=CB2}
C {cells/vco_coarse.sym} 0 6020 0 0 {name=XC7}
C {lab_pin.sym} -40 6020 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} -40 6040 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} -40 6060 0 0 {name=l128 lab=OUTP}
C {lab_pin.sym} -40 6080 0 0 {name=l129 lab=OUTN}
C {lab_pin.sym} -40 6100 0 0 {name=l130 lab=CB3}
T {coarse bank CB3: 8 unit cell(s) of weight 1} 80 6000 0 0 0.2 0.2 {}
C {cells/vco_coarse.sym} 0 6280 0 0 {name=XC8}
C {lab_pin.sym} -40 6280 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} -40 6300 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} -40 6320 0 0 {name=l133 lab=OUTP}
C {lab_pin.sym} -40 6340 0 0 {name=l134 lab=OUTN}
C {lab_pin.sym} -40 6360 0 0 {name=l135 lab=CB3}
C {cells/vco_coarse.sym} 0 6540 0 0 {name=XC9}
C {lab_pin.sym} -40 6540 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} -40 6560 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} -40 6580 0 0 {name=l138 lab=OUTP}
C {lab_pin.sym} -40 6600 0 0 {name=l139 lab=OUTN}
C {lab_pin.sym} -40 6620 0 0 {name=l140 lab=CB3}
C {cells/vco_coarse.sym} 0 6800 0 0 {name=XC10}
C {lab_pin.sym} -40 6800 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} -40 6820 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} -40 6840 0 0 {name=l143 lab=OUTP}
C {lab_pin.sym} -40 6860 0 0 {name=l144 lab=OUTN}
C {lab_pin.sym} -40 6880 0 0 {name=l145 lab=CB3}
C {cells/vco_coarse.sym} 0 7060 0 0 {name=XC11}
C {lab_pin.sym} -40 7060 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} -40 7080 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} -40 7100 0 0 {name=l148 lab=OUTP}
C {lab_pin.sym} -40 7120 0 0 {name=l149 lab=OUTN}
C {lab_pin.sym} -40 7140 0 0 {name=l150 lab=CB3}
C {cells/vco_coarse.sym} 0 7320 0 0 {name=XC12}
C {lab_pin.sym} -40 7320 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} -40 7340 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} -40 7360 0 0 {name=l153 lab=OUTP}
C {lab_pin.sym} -40 7380 0 0 {name=l154 lab=OUTN}
C {lab_pin.sym} -40 7400 0 0 {name=l155 lab=CB3}
C {cells/vco_coarse.sym} 0 7580 0 0 {name=XC13}
C {lab_pin.sym} -40 7580 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} -40 7600 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} -40 7620 0 0 {name=l158 lab=OUTP}
C {lab_pin.sym} -40 7640 0 0 {name=l159 lab=OUTN}
C {lab_pin.sym} -40 7660 0 0 {name=l160 lab=CB3}
C {cells/vco_coarse.sym} 0 7840 0 0 {name=XC14}
C {lab_pin.sym} -40 7840 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -40 7860 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} -40 7880 0 0 {name=l163 lab=OUTP}
C {lab_pin.sym} -40 7900 0 0 {name=l164 lab=OUTN}
C {lab_pin.sym} -40 7920 0 0 {name=l165 lab=CB3}
C {cells/vco_coarse.sym} 0 8100 0 0 {name=XC15}
C {lab_pin.sym} -40 8100 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} -40 8120 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} -40 8140 0 0 {name=l168 lab=OUTP}
C {lab_pin.sym} -40 8160 0 0 {name=l169 lab=OUTN}
C {lab_pin.sym} -40 8180 0 0 {name=l170 lab=CB4}
T {coarse bank CB4: 8 unit cell(s) of weight 1 (CB4 is two groups of 8, each equal to CB3's group)} 80 8080 0 0 0.2 0.2 {}
C {cells/vco_coarse.sym} 0 8360 0 0 {name=XC16}
C {lab_pin.sym} -40 8360 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} -40 8380 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} -40 8400 0 0 {name=l173 lab=OUTP}
C {lab_pin.sym} -40 8420 0 0 {name=l174 lab=OUTN}
C {lab_pin.sym} -40 8440 0 0 {name=l175 lab=CB4}
C {cells/vco_coarse.sym} 0 8620 0 0 {name=XC17}
C {lab_pin.sym} -40 8620 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} -40 8640 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} -40 8660 0 0 {name=l178 lab=OUTP}
C {lab_pin.sym} -40 8680 0 0 {name=l179 lab=OUTN}
C {lab_pin.sym} -40 8700 0 0 {name=l180 lab=CB4}
C {cells/vco_coarse.sym} 0 8880 0 0 {name=XC18}
C {lab_pin.sym} -40 8880 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} -40 8900 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} -40 8920 0 0 {name=l183 lab=OUTP}
C {lab_pin.sym} -40 8940 0 0 {name=l184 lab=OUTN}
C {lab_pin.sym} -40 8960 0 0 {name=l185 lab=CB4}
C {cells/vco_coarse.sym} 0 9140 0 0 {name=XC19}
C {lab_pin.sym} -40 9140 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} -40 9160 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} -40 9180 0 0 {name=l188 lab=OUTP}
C {lab_pin.sym} -40 9200 0 0 {name=l189 lab=OUTN}
C {lab_pin.sym} -40 9220 0 0 {name=l190 lab=CB4}
C {cells/vco_coarse.sym} 0 9400 0 0 {name=XC20}
C {lab_pin.sym} -40 9400 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} -40 9420 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} -40 9440 0 0 {name=l193 lab=OUTP}
C {lab_pin.sym} -40 9460 0 0 {name=l194 lab=OUTN}
C {lab_pin.sym} -40 9480 0 0 {name=l195 lab=CB4}
C {cells/vco_coarse.sym} 0 9660 0 0 {name=XC21}
C {lab_pin.sym} -40 9660 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} -40 9680 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} -40 9700 0 0 {name=l198 lab=OUTP}
C {lab_pin.sym} -40 9720 0 0 {name=l199 lab=OUTN}
C {lab_pin.sym} -40 9740 0 0 {name=l200 lab=CB4}
C {cells/vco_coarse.sym} 0 9920 0 0 {name=XC22}
C {lab_pin.sym} -40 9920 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} -40 9940 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} -40 9960 0 0 {name=l203 lab=OUTP}
C {lab_pin.sym} -40 9980 0 0 {name=l204 lab=OUTN}
C {lab_pin.sym} -40 10000 0 0 {name=l205 lab=CB4}
C {cells/vco_coarse.sym} 0 10180 0 0 {name=XC23}
C {lab_pin.sym} -40 10180 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} -40 10200 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} -40 10220 0 0 {name=l208 lab=OUTP}
C {lab_pin.sym} -40 10240 0 0 {name=l209 lab=OUTN}
C {lab_pin.sym} -40 10260 0 0 {name=l210 lab=CB4}
T {coarse bank CB4: 8 unit cell(s) of weight 1 (CB4 is two groups of 8, each equal to CB3's group)} 80 10160 0 0 0.2 0.2 {}
C {cells/vco_coarse.sym} 0 10440 0 0 {name=XC24}
C {lab_pin.sym} -40 10440 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} -40 10460 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} -40 10480 0 0 {name=l213 lab=OUTP}
C {lab_pin.sym} -40 10500 0 0 {name=l214 lab=OUTN}
C {lab_pin.sym} -40 10520 0 0 {name=l215 lab=CB4}
C {cells/vco_coarse.sym} 0 10700 0 0 {name=XC25}
C {lab_pin.sym} -40 10700 0 0 {name=l216 lab=VDD}
C {lab_pin.sym} -40 10720 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} -40 10740 0 0 {name=l218 lab=OUTP}
C {lab_pin.sym} -40 10760 0 0 {name=l219 lab=OUTN}
C {lab_pin.sym} -40 10780 0 0 {name=l220 lab=CB4}
C {cells/vco_coarse.sym} 0 10960 0 0 {name=XC26}
C {lab_pin.sym} -40 10960 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} -40 10980 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} -40 11000 0 0 {name=l223 lab=OUTP}
C {lab_pin.sym} -40 11020 0 0 {name=l224 lab=OUTN}
C {lab_pin.sym} -40 11040 0 0 {name=l225 lab=CB4}
C {cells/vco_coarse.sym} 0 11220 0 0 {name=XC27}
C {lab_pin.sym} -40 11220 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} -40 11240 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} -40 11260 0 0 {name=l228 lab=OUTP}
C {lab_pin.sym} -40 11280 0 0 {name=l229 lab=OUTN}
C {lab_pin.sym} -40 11300 0 0 {name=l230 lab=CB4}
C {cells/vco_coarse.sym} 0 11480 0 0 {name=XC28}
C {lab_pin.sym} -40 11480 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} -40 11500 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} -40 11520 0 0 {name=l233 lab=OUTP}
C {lab_pin.sym} -40 11540 0 0 {name=l234 lab=OUTN}
C {lab_pin.sym} -40 11560 0 0 {name=l235 lab=CB4}
C {cells/vco_coarse.sym} 0 11740 0 0 {name=XC29}
C {lab_pin.sym} -40 11740 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} -40 11760 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} -40 11780 0 0 {name=l238 lab=OUTP}
C {lab_pin.sym} -40 11800 0 0 {name=l239 lab=OUTN}
C {lab_pin.sym} -40 11820 0 0 {name=l240 lab=CB4}
C {cells/vco_coarse.sym} 0 12000 0 0 {name=XC30}
C {lab_pin.sym} -40 12000 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} -40 12020 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} -40 12040 0 0 {name=l243 lab=OUTP}
C {lab_pin.sym} -40 12060 0 0 {name=l244 lab=OUTN}
C {lab_pin.sym} -40 12080 0 0 {name=l245 lab=CB4}
C {cells/vco_fine.sym} 0 12260 0 0 {name=XF0}
C {lab_pin.sym} -40 12260 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} -40 12280 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} -40 12300 0 0 {name=l248 lab=OUTP}
C {lab_pin.sym} -40 12320 0 0 {name=l249 lab=OUTN}
C {lab_pin.sym} -40 12340 0 0 {name=l250 lab=FB0}
T {fine cell 0 (thermometer)} 80 12240 0 0 0.2 0.2 {}
C {cells/vco_fine.sym} 0 12520 0 0 {name=XF1}
C {lab_pin.sym} -40 12520 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} -40 12540 0 0 {name=l252 lab=VSS}
C {lab_pin.sym} -40 12560 0 0 {name=l253 lab=OUTP}
C {lab_pin.sym} -40 12580 0 0 {name=l254 lab=OUTN}
C {lab_pin.sym} -40 12600 0 0 {name=l255 lab=FB1}
T {fine cell 1 (thermometer)} 80 12500 0 0 0.2 0.2 {}
C {cells/vco_fine.sym} 0 12780 0 0 {name=XF2}
C {lab_pin.sym} -40 12780 0 0 {name=l256 lab=VDD}
C {lab_pin.sym} -40 12800 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} -40 12820 0 0 {name=l258 lab=OUTP}
C {lab_pin.sym} -40 12840 0 0 {name=l259 lab=OUTN}
C {lab_pin.sym} -40 12860 0 0 {name=l260 lab=FB2}
T {fine cell 2 (thermometer)} 80 12760 0 0 0.2 0.2 {}
C {cells/vco_fine.sym} 0 13040 0 0 {name=XF3}
C {lab_pin.sym} -40 13040 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} -40 13060 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} -40 13080 0 0 {name=l263 lab=OUTP}
C {lab_pin.sym} -40 13100 0 0 {name=l264 lab=OUTN}
C {lab_pin.sym} -40 13120 0 0 {name=l265 lab=FB3}
T {fine cell 3 (thermometer)} 80 13020 0 0 0.2 0.2 {}
C {cells/vco_fine.sym} 0 13300 0 0 {name=XF4}
C {lab_pin.sym} -40 13300 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} -40 13320 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} -40 13340 0 0 {name=l268 lab=OUTP}
C {lab_pin.sym} -40 13360 0 0 {name=l269 lab=OUTN}
C {lab_pin.sym} -40 13380 0 0 {name=l270 lab=FB4}
T {fine cell 4 (thermometer)} 80 13280 0 0 0.2 0.2 {}
C {cells/vco_fine.sym} 0 13560 0 0 {name=XF5}
C {lab_pin.sym} -40 13560 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} -40 13580 0 0 {name=l272 lab=VSS}
C {lab_pin.sym} -40 13600 0 0 {name=l273 lab=OUTP}
C {lab_pin.sym} -40 13620 0 0 {name=l274 lab=OUTN}
C {lab_pin.sym} -40 13640 0 0 {name=l275 lab=FB5}
T {fine cell 5 (thermometer)} 80 13540 0 0 0.2 0.2 {}
C {cells/vco_fine.sym} 0 13820 0 0 {name=XF6}
C {lab_pin.sym} -40 13820 0 0 {name=l276 lab=VDD}
C {lab_pin.sym} -40 13840 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} -40 13860 0 0 {name=l278 lab=OUTP}
C {lab_pin.sym} -40 13880 0 0 {name=l279 lab=OUTN}
C {lab_pin.sym} -40 13900 0 0 {name=l280 lab=FB6}
T {fine cell 6 (thermometer)} 80 13800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 14040 0 0 {name=RCT w=20e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 14010 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 0 14070 0 0 {name=l282 lab=CT}
T {feeds the coil's centre tap (~55 ohm): the core's ~4.7 mA drops ~0.26 V, so a tank node peaks at CT plus half the swing, under 1.5 V to the substrate at the fast corner, and the tail keeps its headroom at slow. w=20u for ~0.25 mA/um} 80 14020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 14180 0 0 {name=CCT model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 14150 0 0 {name=l283 lab=CT}
C {lab_pin.sym} 0 14210 0 0 {name=l284 lab=VSS}
T {centre tap decoupling MIM (~3.7 pF): ~4 ohm at the tail's 10 GHz ripple, and with RCT a ~1.3 GHz low pass from VDD} 80 14160 0 0 0.2 0.2 {}
