v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: V-to-I (VMID over an rppd replica of the filter R), cascoded current-steering charge pump, idle-branch buffer, precharge switch} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=UP}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=UPB}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=DN}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=DNB}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=IBCP}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=VMID}
C {ipin.sym} -600 0 0 0 {name=p14 lab=ICP2}
C {ipin.sym} -600 20 0 0 {name=p9 lab=ICP1}
C {ipin.sym} -600 60 0 0 {name=p10 lab=ICP0}
C {ipin.sym} -600 100 0 0 {name=p11 lab=CPEN}
C {ipin.sym} -600 140 0 0 {name=p12 lab=PRE}
C {iopin.sym} -600 180 0 0 {name=p13 lab=VCTRL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBCP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBCP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IBCP ends here: diode, 10 uA a unit (m=2)} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=TA}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBCP}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {10 uA tail of the V-to-I amplifier} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MB2 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=TBN}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IBCP}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {20 uA tail of the buffer's NMOS pair (10 uA less than a first cut, paying for the NMOS reference's second unit)} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VBPB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IBCP}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {10 uA into the PMOS bias diode} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VBPC}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=IBCP}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {10 uA into the PMOS cascode-bias diode} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MB5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=VBPB}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=VBPB}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
T {PMOS bias diode, 10 uA} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MB6 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=TBP}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=VBPB}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VDD}
T {20 uA tail of the buffer's PMOS pair} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MB7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=VBNC}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=VBPB}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VDD}
T {10 uA into the NMOS cascode-bias diode} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MB8 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=VBPC}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
T {diode (w 8u: lower Vsg than 4u): VBPC puts the source units about 0.08 V below VDD and gives the cascode the rest; with 4u the static error sat 35 ps lower at tt} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MB9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=VBNC}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=VBNC}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
T {weak diode: VBNC puts the sink units at about 0.17 V} 340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MA1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=AD}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=X}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=TA}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VSS}
T {V-to-I pair: wide, low overdrive so TA stays above the tail's saturation} 740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MA2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=VMID}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=TA}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=VSS}
T {V-to-I pair, VMID side drives VBP} 1140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MA3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l49 lab=AD}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=AD}
C {lab_pin.sym} 1620 270 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=VDD}
T {mirror load} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MA4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=AD}
C {lab_pin.sym} 2020 270 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=VDD}
T {mirror load, output VBP (dominant pole on the pump's gates)} 1940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MV0 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l57 lab=XS}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 2420 270 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=VDD}
T {V-to-I master: 1 unit of 25 uA (w 40u, l 1u: 40 um2 a unit for matching, W/L 40 for a Vdsat of about 0.1 V)} 2340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MV1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l61 lab=X}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=VBPC}
C {lab_pin.sym} 2820 270 0 0 {name=l63 lab=XS}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=VDD}
T {master cascode: same drain voltage on the master as on the pump sources} 2740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RR1 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l65 lab=X}
C {lab_pin.sym} 0 630 0 0 {name=l66 lab=XR1}
T {R' unit 1 of 4: same unit (w 1u, l 23u, about 6 kOhm) as the filter R's three} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RR2 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l67 lab=XR1}
C {lab_pin.sym} 400 630 0 0 {name=l68 lab=XR2}
T {R' = 4/3 R: I' = VMID/R' = 25 uA, and Icp*R = 20*VMID*3/4 = 9.0 V at 1.2 V} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RR3 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l69 lab=XR2}
C {lab_pin.sym} 800 630 0 0 {name=l70 lab=XR3}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RR4 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l71 lab=XR3}
C {lab_pin.sym} 1200 630 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MR0 l=1u w=40u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l73 lab=RS}
C {lab_pin.sym} 1580 600 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 1620 570 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=l76 lab=VDD}
T {NMOS reference current: 2 source units, 50 uA (two units halve the mismatch of this copy, which sets DN against UP)} 1540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MR1 l=0.5u w=20u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 1980 600 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 2020 570 0 0 {name=l79 lab=RS}
C {lab_pin.sym} 2020 600 0 0 {name=l80 lab=VDD}
T {drain on the NMOS reference diode node} 1940 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MR2 l=0.5u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 2380 600 0 0 {name=l82 lab=VBNC}
C {lab_pin.sym} 2420 630 0 0 {name=l83 lab=RN}
C {lab_pin.sym} 2420 600 0 0 {name=l84 lab=VSS}
T {NMOS reference cascode; low-voltage cascode mirror} 2340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MR3 l=1u w=16.16u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l85 lab=RN}
C {lab_pin.sym} 2780 600 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 2820 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2820 600 0 0 {name=l88 lab=VSS}
T {NMOS reference: 2 units, gate at the cascode's drain; 1 % wider than a sink unit (16.5u moved the static error 15 ps negative)} 2740 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 900 0 0 {name=xi0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 900 0 0 {name=l89 lab=ICP0}
C {lab_pin.sym} 40 900 0 0 {name=l90 lab=ICP0B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 900 0 0 {name=xi1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 900 0 0 {name=l91 lab=ICP1}
C {lab_pin.sym} 440 900 0 0 {name=l92 lab=ICP1B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 900 0 0 {name=xie VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 900 0 0 {name=l93 lab=CPEN}
C {lab_pin.sym} 840 900 0 0 {name=l94 lab=CPENB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 900 0 0 {name=xip VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 900 0 0 {name=l95 lab=PRE}
C {lab_pin.sym} 1240 900 0 0 {name=l96 lab=PREB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MGN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l97 lab=GP0}
C {lab_pin.sym} 1580 900 0 0 {name=l98 lab=ICP0}
C {lab_pin.sym} 1620 930 0 0 {name=l99 lab=VBP}
C {lab_pin.sym} 1620 900 0 0 {name=l100 lab=VSS}
T {gate switch: VBP to segment 0} 1540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MGP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l101 lab=GP0}
C {lab_pin.sym} 1980 900 0 0 {name=l102 lab=ICP0B}
C {lab_pin.sym} 2020 870 0 0 {name=l103 lab=VBP}
C {lab_pin.sym} 2020 900 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MGO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l105 lab=GP0}
C {lab_pin.sym} 2380 900 0 0 {name=l106 lab=ICP0}
C {lab_pin.sym} 2420 870 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2420 900 0 0 {name=l108 lab=VDD}
T {segment off: gate to VDD} 2340 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MHN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l109 lab=GN0}
C {lab_pin.sym} 2780 900 0 0 {name=l110 lab=ICP0}
C {lab_pin.sym} 2820 930 0 0 {name=l111 lab=VBN}
C {lab_pin.sym} 2820 900 0 0 {name=l112 lab=VSS}
T {gate switch: VBN to segment 0} 2740 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MHP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l113 lab=GN0}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=ICP0B}
C {lab_pin.sym} 20 1170 0 0 {name=l115 lab=VBN}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MHO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l117 lab=GN0}
C {lab_pin.sym} 380 1200 0 0 {name=l118 lab=ICP0B}
C {lab_pin.sym} 420 1230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l120 lab=VSS}
T {segment off: gate to VSS} 340 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MGN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l121 lab=GP1}
C {lab_pin.sym} 780 1200 0 0 {name=l122 lab=ICP1}
C {lab_pin.sym} 820 1230 0 0 {name=l123 lab=VBP}
C {lab_pin.sym} 820 1200 0 0 {name=l124 lab=VSS}
T {gate switch: VBP to segment 1} 740 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MGP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l125 lab=GP1}
C {lab_pin.sym} 1180 1200 0 0 {name=l126 lab=ICP1B}
C {lab_pin.sym} 1220 1170 0 0 {name=l127 lab=VBP}
C {lab_pin.sym} 1220 1200 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MGO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l129 lab=GP1}
C {lab_pin.sym} 1580 1200 0 0 {name=l130 lab=ICP1}
C {lab_pin.sym} 1620 1170 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1620 1200 0 0 {name=l132 lab=VDD}
T {segment off: gate to VDD} 1540 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MHN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l133 lab=GN1}
C {lab_pin.sym} 1980 1200 0 0 {name=l134 lab=ICP1}
C {lab_pin.sym} 2020 1230 0 0 {name=l135 lab=VBN}
C {lab_pin.sym} 2020 1200 0 0 {name=l136 lab=VSS}
T {gate switch: VBN to segment 1} 1940 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MHP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 0 {name=l137 lab=GN1}
C {lab_pin.sym} 2380 1200 0 0 {name=l138 lab=ICP1B}
C {lab_pin.sym} 2420 1170 0 0 {name=l139 lab=VBN}
C {lab_pin.sym} 2420 1200 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MHO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l141 lab=GN1}
C {lab_pin.sym} 2780 1200 0 0 {name=l142 lab=ICP1B}
C {lab_pin.sym} 2820 1230 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2820 1200 0 0 {name=l144 lab=VSS}
T {segment off: gate to VSS} 2740 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP0 l=1u w=40u ng=8 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l145 lab=PS0}
C {lab_pin.sym} -20 1500 0 0 {name=l146 lab=VBP}
C {lab_pin.sym} 20 1470 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l148 lab=VDD}
T {UP source: 15 units of 25 uA (w 40u, l 1u) = 375 uA; l 1u (0.5u before) for Pelgrom area: mismatch sigma of the static error 20 ps -> 11 ps} -60 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP1 l=1u w=40u ng=8 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l149 lab=PS1}
C {lab_pin.sym} 380 1500 0 0 {name=l150 lab=GP0}
C {lab_pin.sym} 420 1470 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 420 1500 0 0 {name=l152 lab=VDD}
T {ICP0 segment: 125 uA} 340 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MP2 l=1u w=40u ng=8 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l153 lab=PS2}
C {lab_pin.sym} 780 1500 0 0 {name=l154 lab=GP1}
C {lab_pin.sym} 820 1470 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 820 1500 0 0 {name=l156 lab=VDD}
T {ICP1 segment: 250 uA} 740 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MP3 l=0.5u w=20u ng=4 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l157 lab=PA}
C {lab_pin.sym} 1180 1500 0 0 {name=l158 lab=VBPC}
C {lab_pin.sym} 1220 1470 0 0 {name=l159 lab=PS0}
C {lab_pin.sym} 1220 1500 0 0 {name=l160 lab=VDD}
T {UP cascodes (w 20u, l 0.5u a unit): 40u units made PA about 1 pF, which the source charged for 200 ps at each turn-on (pulse current 20 % low at VHI)} 1140 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MP4 l=0.5u w=20u ng=4 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l161 lab=PA}
C {lab_pin.sym} 1580 1500 0 0 {name=l162 lab=VBPC}
C {lab_pin.sym} 1620 1470 0 0 {name=l163 lab=PS1}
C {lab_pin.sym} 1620 1500 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MP5 l=0.5u w=20u ng=4 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l165 lab=PA}
C {lab_pin.sym} 1980 1500 0 0 {name=l166 lab=VBPC}
C {lab_pin.sym} 2020 1470 0 0 {name=l167 lab=PS2}
C {lab_pin.sym} 2020 1500 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MN0 l=1u w=16u ng=4 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l169 lab=NS0}
C {lab_pin.sym} 2380 1500 0 0 {name=l170 lab=VBN}
C {lab_pin.sym} 2420 1530 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2420 1500 0 0 {name=l172 lab=VSS}
T {DN sink: 15 units of 25 uA (w 16u, l 1u) = 375 uA, long for matching} 2340 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MN1 l=1u w=16u ng=4 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l173 lab=NS1}
C {lab_pin.sym} 2780 1500 0 0 {name=l174 lab=GN0}
C {lab_pin.sym} 2820 1530 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2820 1500 0 0 {name=l176 lab=VSS}
T {ICP0 segment} 2740 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN2 l=1u w=16u ng=4 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l177 lab=NS2}
C {lab_pin.sym} -20 1800 0 0 {name=l178 lab=GN1}
C {lab_pin.sym} 20 1830 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l180 lab=VSS}
T {ICP1 segment} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MN3 l=0.5u w=8u ng=2 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l181 lab=NA}
C {lab_pin.sym} 380 1800 0 0 {name=l182 lab=VBNC}
C {lab_pin.sym} 420 1830 0 0 {name=l183 lab=NS0}
C {lab_pin.sym} 420 1800 0 0 {name=l184 lab=VSS}
T {DN cascodes (w 8u, l 0.5u a unit): half the earlier width, less capacitance on NA} 340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MN4 l=0.5u w=8u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l185 lab=NA}
C {lab_pin.sym} 780 1800 0 0 {name=l186 lab=VBNC}
C {lab_pin.sym} 820 1830 0 0 {name=l187 lab=NS1}
C {lab_pin.sym} 820 1800 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MN5 l=0.5u w=8u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l189 lab=NA}
C {lab_pin.sym} 1180 1800 0 0 {name=l190 lab=VBNC}
C {lab_pin.sym} 1220 1830 0 0 {name=l191 lab=NS2}
C {lab_pin.sym} 1220 1800 0 0 {name=l192 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1600 1800 0 0 {name=xus VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 1780 0 0 {name=l193 lab=UP}
C {lab_pin.sym} 1540 1820 0 0 {name=l194 lab=CPEN}
C {lab_pin.sym} 1660 1800 0 0 {name=l195 lab=UPS}
T {UP switch drive, active low, one stage} 1540 1870 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2000 1800 0 0 {name=xud VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 1780 0 0 {name=l196 lab=UPB}
C {lab_pin.sym} 1940 1820 0 0 {name=l197 lab=CPENB}
C {lab_pin.sym} 2060 1800 0 0 {name=l198 lab=UPD}
T {UP dummy drive} 1940 1870 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2400 1800 0 0 {name=xds VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 1780 0 0 {name=l199 lab=DNB}
C {lab_pin.sym} 2340 1820 0 0 {name=l200 lab=CPENB}
C {lab_pin.sym} 2460 1800 0 0 {name=l201 lab=DNS}
T {DN switch drive, active high, one stage} 2340 1870 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2800 1800 0 0 {name=xdd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 1780 0 0 {name=l202 lab=DN}
C {lab_pin.sym} 2740 1820 0 0 {name=l203 lab=CPEN}
C {lab_pin.sym} 2860 1800 0 0 {name=l204 lab=DND}
T {DN dummy drive} 2740 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MSU l=0.13u w=57u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l205 lab=VCTRL}
C {lab_pin.sym} -20 2100 0 0 {name=l206 lab=UPS}
C {lab_pin.sym} 20 2070 0 0 {name=l207 lab=PA}
C {lab_pin.sym} 20 2100 0 0 {name=l208 lab=VDD}
T {UP switch 57 um (5 um fingers), about 50 mV at 500 uA: its charge injection and nand2_2 drive against the DN switch set the static error at VMID (-4 ps tt, -13 slow, +22 fast); 30u or 40u gave -50 to -80 ps} -60 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MSUD l=0.13u w=57u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l209 lab=VBUF}
C {lab_pin.sym} 380 2100 0 0 {name=l210 lab=UPD}
C {lab_pin.sym} 420 2070 0 0 {name=l211 lab=PA}
C {lab_pin.sym} 420 2100 0 0 {name=l212 lab=VDD}
T {UP idle branch to the buffer} 340 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MSD l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l213 lab=VCTRL}
C {lab_pin.sym} 780 2100 0 0 {name=l214 lab=DNS}
C {lab_pin.sym} 820 2130 0 0 {name=l215 lab=NA}
C {lab_pin.sym} 820 2100 0 0 {name=l216 lab=VSS}
T {DN switch 24 um: about 35 mV at 500 uA} 740 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MSDD l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l217 lab=VBUF}
C {lab_pin.sym} 1180 2100 0 0 {name=l218 lab=DND}
C {lab_pin.sym} 1220 2130 0 0 {name=l219 lab=NA}
C {lab_pin.sym} 1220 2100 0 0 {name=l220 lab=VSS}
T {DN idle branch to the buffer} 1140 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MBN1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l221 lab=BND}
C {lab_pin.sym} 1580 2100 0 0 {name=l222 lab=VCTRL}
C {lab_pin.sym} 1620 2130 0 0 {name=l223 lab=TBN}
C {lab_pin.sym} 1620 2100 0 0 {name=l224 lab=VSS}
T {NMOS pair 8u/0.5u: small, since its gate capacitance sits on VCTRL beside C2 (32u/1u pairs added about 0.5 pF and their charge reached the filter a cycle late); works with VCTRL above about 0.5 V} 1540 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MBN2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l225 lab=VBUF}
C {lab_pin.sym} 1980 2100 0 0 {name=l226 lab=VBUF}
C {lab_pin.sym} 2020 2130 0 0 {name=l227 lab=TBN}
C {lab_pin.sym} 2020 2100 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2100 0 0 {name=MBN3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2130 0 0 {name=l229 lab=BND}
C {lab_pin.sym} 2380 2100 0 0 {name=l230 lab=BND}
C {lab_pin.sym} 2420 2070 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 2420 2100 0 0 {name=l232 lab=VDD}
T {mirror load 20u/1u: low Vsg, so the NMOS pair keeps out of triode up to VCTRL about 0.95 V (8u/2u held VBUF below 0.82 V, under VHI at fast)} 2340 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=MBN4 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2130 0 0 {name=l233 lab=VBUF}
C {lab_pin.sym} 2780 2100 0 0 {name=l234 lab=BND}
C {lab_pin.sym} 2820 2070 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 2820 2100 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MBP1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l237 lab=BPD}
C {lab_pin.sym} -20 2400 0 0 {name=l238 lab=VCTRL}
C {lab_pin.sym} 20 2370 0 0 {name=l239 lab=TBP}
C {lab_pin.sym} 20 2400 0 0 {name=l240 lab=VDD}
T {PMOS pair 16u/0.5u (small gate load on VCTRL); works with VCTRL below about 0.65 V} -60 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MBP2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l241 lab=VBUF}
C {lab_pin.sym} 380 2400 0 0 {name=l242 lab=VBUF}
C {lab_pin.sym} 420 2370 0 0 {name=l243 lab=TBP}
C {lab_pin.sym} 420 2400 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MBP3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l245 lab=BPD}
C {lab_pin.sym} 780 2400 0 0 {name=l246 lab=BPD}
C {lab_pin.sym} 820 2430 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 820 2400 0 0 {name=l248 lab=VSS}
T {mirror load 10u/1u: low Vgs, so the PMOS pair works down to VCTRL about 0.1 V} 740 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MBP4 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l249 lab=VBUF}
C {lab_pin.sym} 1180 2400 0 0 {name=l250 lab=BPD}
C {lab_pin.sym} 1220 2430 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1220 2400 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=CB model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l253 lab=VBUF}
C {lab_pin.sym} 1600 2430 0 0 {name=l254 lab=VSS}
T {about 2 pF (36 um x 36 um): holds the idle branch while only one side is on (500 uA for 100 ps moves it 25 mV); the 20 uA tails still follow VCTRL at 10 mV/ns} 1540 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l255 lab=VCTRL}
C {lab_pin.sym} 1980 2400 0 0 {name=l256 lab=PRE}
C {lab_pin.sym} 2020 2430 0 0 {name=l257 lab=VMID}
C {lab_pin.sym} 2020 2400 0 0 {name=l258 lab=VSS}
T {precharge to VMID (band search only); small for low leakage} 1940 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2400 0 0 {name=MQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2430 0 0 {name=l259 lab=VCTRL}
C {lab_pin.sym} 2380 2400 0 0 {name=l260 lab=PREB}
C {lab_pin.sym} 2420 2370 0 0 {name=l261 lab=VMID}
C {lab_pin.sym} 2420 2400 0 0 {name=l262 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2800 2400 0 0 {name=CW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 2370 0 0 {name=l263 lab=VCTRL}
C {lab_pin.sym} 2800 2430 0 0 {name=l264 lab=VSS}
T {wire load: route to the filter and varactors} 2740 2470 0 0 0.2 0.2 {}
