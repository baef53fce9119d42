v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: V-to-I (VMID over an rppd replica of the filter R) setting Icp = 250 uA + 62.5 uA x ICP<2:0>, cascoded current-steering charge pump (DN cascode regulated to the reference sinks' drain voltage) with make-before-break switch drivers, idle-branch buffer, precharge switch} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=UP}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=UPB}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=DN}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=DNB}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=IBCP}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=VMID}
C {ipin.sym} -600 20 0 0 {name=p9 lab=ICP2}
C {ipin.sym} -600 60 0 0 {name=p10 lab=ICP1}
C {ipin.sym} -600 100 0 0 {name=p11 lab=ICP0}
C {ipin.sym} -600 140 0 0 {name=p12 lab=CPEN}
C {ipin.sym} -600 180 0 0 {name=p13 lab=PRE}
C {iopin.sym} -600 220 0 0 {name=p14 lab=VCTRL}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MB2 l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=TBN}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IBCP}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {60 uA tail of the buffer's NMOS pair: it also carries the idle branches' difference} 740 70 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MB6 l=1u w=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=TBP}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=VBPB}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VDD}
T {60 uA tail of the buffer's PMOS pair} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MB7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=VBNC}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=VBPB}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VDD}
T {10 uA into the NMOS cascode-bias diode} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MB8 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=VBPC}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
T {diode 3u/1u: VBPC puts the source units about 0.19 V below VDD, in saturation, so they copy the master to within 0.1 % (at 0.05 V, in triode, UP read 1.6 % low)} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MB9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=VBNC}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=VBNC}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
T {diode 0.5u/0.5u, the cascode length: VBNC follows the cascode threshold over corners and sets RN, the reference sinks' drain, which the DN amplifier copies to NS} 340 370 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MV0 l=1u w=40u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l57 lab=XS}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 2420 270 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=VDD}
T {V-to-I master: 2 units of 12.5 uA = I' = 25 uA (a unit: w 40u l 1u, W/L 40 for a low Vdsat: the pump sources keep their current with little drop left at VCTRL = vdd - 0.3 V)} 2340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MV1 l=0.3u w=20u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l61 lab=X}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=VBPC}
C {lab_pin.sym} 2820 270 0 0 {name=l63 lab=XS}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=VDD}
T {master cascode: same drain voltage on the master as on the pump sources (a unit: w 20u l 0.3u)} 2740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RR1 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l65 lab=X}
C {lab_pin.sym} 0 630 0 0 {name=l66 lab=XR1}
T {R' unit 1 of 4: the filter R's unit (w 1u, l 23u, about 6 kOhm; R is 3 units)} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RR2 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l67 lab=XR1}
C {lab_pin.sym} 400 630 0 0 {name=l68 lab=XR2}
T {R' = 4/3 R: I' = VMID/R' = 25 uA, Icp = 15 I' = 375 uA at code 2, Icp*R = 15 x VMID x 3/4 = 6.75 V at 1.2 V} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RR3 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l69 lab=XR2}
C {lab_pin.sym} 800 630 0 0 {name=l70 lab=XR3}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RR4 w=1u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l71 lab=XR3}
C {lab_pin.sym} 1200 630 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MR0 l=1u w=40u ng=8 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l73 lab=RS}
C {lab_pin.sym} 1580 600 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 1620 570 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=l76 lab=VDD}
T {NMOS reference current: 4 source units, 50 uA (four units lower the mismatch of this copy, which sets DN against UP)} 1540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MR1 l=0.3u w=20u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 1980 600 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 2020 570 0 0 {name=l79 lab=RS}
C {lab_pin.sym} 2020 600 0 0 {name=l80 lab=VDD}
T {cascode units as in the pump} 1940 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MR2 l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 2380 600 0 0 {name=l82 lab=VBNC}
C {lab_pin.sym} 2420 630 0 0 {name=l83 lab=RN}
C {lab_pin.sym} 2420 600 0 0 {name=l84 lab=VSS}
T {NMOS reference cascode, the sink cascode unit (w 4u l 0.5u); low-voltage cascode mirror} 2340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MR3 l=1u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l85 lab=RN}
C {lab_pin.sym} 2780 600 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 2820 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2820 600 0 0 {name=l88 lab=VSS}
T {NMOS reference: 4 sink units exactly (w 8u l 1u), gate at the cascode drain; no trim of the ratio} 2740 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 900 0 0 {name=xie VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 900 0 0 {name=l89 lab=CPEN}
C {lab_pin.sym} 40 900 0 0 {name=l90 lab=CPENB}
T {CPEN inverted} -60 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 900 0 0 {name=xip VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 900 0 0 {name=l91 lab=PRE}
C {lab_pin.sym} 440 900 0 0 {name=l92 lab=PREB}
T {PRE inverted} 340 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 900 0 0 {name=xn0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 880 0 0 {name=l93 lab=ICP0}
C {lab_pin.sym} 740 920 0 0 {name=l94 lab=CPEN}
C {lab_pin.sym} 860 900 0 0 {name=l95 lab=E0B}
T {segment 0 enable: ICP0 and CPEN (active low) ...} 740 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 900 0 0 {name=xi0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 900 0 0 {name=l96 lab=E0B}
C {lab_pin.sym} 1240 900 0 0 {name=l97 lab=E0}
T {... and active high} 1140 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 900 0 0 {name=xn1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 880 0 0 {name=l98 lab=ICP1}
C {lab_pin.sym} 1540 920 0 0 {name=l99 lab=CPEN}
C {lab_pin.sym} 1660 900 0 0 {name=l100 lab=E1B}
T {segment 1 enable: ICP1 and CPEN (active low) ...} 1540 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 900 0 0 {name=xi1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 900 0 0 {name=l101 lab=E1B}
C {lab_pin.sym} 2040 900 0 0 {name=l102 lab=E1}
T {... and active high} 1940 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 900 0 0 {name=xn2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 880 0 0 {name=l103 lab=ICP2}
C {lab_pin.sym} 2340 920 0 0 {name=l104 lab=CPEN}
C {lab_pin.sym} 2460 900 0 0 {name=l105 lab=E2B}
T {segment 2 enable: ICP2 and CPEN (active low) ...} 2340 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 900 0 0 {name=xi2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 900 0 0 {name=l106 lab=E2B}
C {lab_pin.sym} 2840 900 0 0 {name=l107 lab=E2}
T {... and active high} 2740 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MGN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l108 lab=GP3}
C {lab_pin.sym} -20 1200 0 0 {name=l109 lab=CPEN}
C {lab_pin.sym} 20 1230 0 0 {name=l110 lab=VBP}
C {lab_pin.sym} 20 1200 0 0 {name=l111 lab=VSS}
T {gate switch: VBP to the UP base} -60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MGP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l112 lab=GP3}
C {lab_pin.sym} 380 1200 0 0 {name=l113 lab=CPENB}
C {lab_pin.sym} 420 1170 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 420 1200 0 0 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MGO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l116 lab=GP3}
C {lab_pin.sym} 780 1200 0 0 {name=l117 lab=CPEN}
C {lab_pin.sym} 820 1170 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l119 lab=VDD}
T {off: gate to VDD} 740 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MHN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l120 lab=GN3}
C {lab_pin.sym} 1180 1200 0 0 {name=l121 lab=CPEN}
C {lab_pin.sym} 1220 1230 0 0 {name=l122 lab=VBN}
C {lab_pin.sym} 1220 1200 0 0 {name=l123 lab=VSS}
T {gate switch: VBN to the DN base} 1140 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MHP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l124 lab=GN3}
C {lab_pin.sym} 1580 1200 0 0 {name=l125 lab=CPENB}
C {lab_pin.sym} 1620 1170 0 0 {name=l126 lab=VBN}
C {lab_pin.sym} 1620 1200 0 0 {name=l127 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MHO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l128 lab=GN3}
C {lab_pin.sym} 1980 1200 0 0 {name=l129 lab=CPENB}
C {lab_pin.sym} 2020 1230 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l131 lab=VSS}
T {off: gate to VSS} 1940 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MGN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l132 lab=GP0}
C {lab_pin.sym} 2380 1200 0 0 {name=l133 lab=E0}
C {lab_pin.sym} 2420 1230 0 0 {name=l134 lab=VBP}
C {lab_pin.sym} 2420 1200 0 0 {name=l135 lab=VSS}
T {gate switch: VBP to the UP segment 0} 2340 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MGP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 0 {name=l136 lab=GP0}
C {lab_pin.sym} 2780 1200 0 0 {name=l137 lab=E0B}
C {lab_pin.sym} 2820 1170 0 0 {name=l138 lab=VBP}
C {lab_pin.sym} 2820 1200 0 0 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MGO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l140 lab=GP0}
C {lab_pin.sym} -20 1500 0 0 {name=l141 lab=E0}
C {lab_pin.sym} 20 1470 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l143 lab=VDD}
T {off: gate to VDD} -60 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MHN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l144 lab=GN0}
C {lab_pin.sym} 380 1500 0 0 {name=l145 lab=E0}
C {lab_pin.sym} 420 1530 0 0 {name=l146 lab=VBN}
C {lab_pin.sym} 420 1500 0 0 {name=l147 lab=VSS}
T {gate switch: VBN to the DN segment 0} 340 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MHP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l148 lab=GN0}
C {lab_pin.sym} 780 1500 0 0 {name=l149 lab=E0B}
C {lab_pin.sym} 820 1470 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 820 1500 0 0 {name=l151 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MHO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l152 lab=GN0}
C {lab_pin.sym} 1180 1500 0 0 {name=l153 lab=E0B}
C {lab_pin.sym} 1220 1530 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l155 lab=VSS}
T {off: gate to VSS} 1140 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MGN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l156 lab=GP1}
C {lab_pin.sym} 1580 1500 0 0 {name=l157 lab=E1}
C {lab_pin.sym} 1620 1530 0 0 {name=l158 lab=VBP}
C {lab_pin.sym} 1620 1500 0 0 {name=l159 lab=VSS}
T {gate switch: VBP to the UP segment 1} 1540 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MGP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l160 lab=GP1}
C {lab_pin.sym} 1980 1500 0 0 {name=l161 lab=E1B}
C {lab_pin.sym} 2020 1470 0 0 {name=l162 lab=VBP}
C {lab_pin.sym} 2020 1500 0 0 {name=l163 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=MGO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 0 {name=l164 lab=GP1}
C {lab_pin.sym} 2380 1500 0 0 {name=l165 lab=E1}
C {lab_pin.sym} 2420 1470 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 2420 1500 0 0 {name=l167 lab=VDD}
T {off: gate to VDD} 2340 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MHN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l168 lab=GN1}
C {lab_pin.sym} 2780 1500 0 0 {name=l169 lab=E1}
C {lab_pin.sym} 2820 1530 0 0 {name=l170 lab=VBN}
C {lab_pin.sym} 2820 1500 0 0 {name=l171 lab=VSS}
T {gate switch: VBN to the DN segment 1} 2740 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MHP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l172 lab=GN1}
C {lab_pin.sym} -20 1800 0 0 {name=l173 lab=E1B}
C {lab_pin.sym} 20 1770 0 0 {name=l174 lab=VBN}
C {lab_pin.sym} 20 1800 0 0 {name=l175 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MHO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l176 lab=GN1}
C {lab_pin.sym} 380 1800 0 0 {name=l177 lab=E1B}
C {lab_pin.sym} 420 1830 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l179 lab=VSS}
T {off: gate to VSS} 340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MGN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l180 lab=GP2}
C {lab_pin.sym} 780 1800 0 0 {name=l181 lab=E2}
C {lab_pin.sym} 820 1830 0 0 {name=l182 lab=VBP}
C {lab_pin.sym} 820 1800 0 0 {name=l183 lab=VSS}
T {gate switch: VBP to the UP segment 2} 740 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MGP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l184 lab=GP2}
C {lab_pin.sym} 1180 1800 0 0 {name=l185 lab=E2B}
C {lab_pin.sym} 1220 1770 0 0 {name=l186 lab=VBP}
C {lab_pin.sym} 1220 1800 0 0 {name=l187 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MGO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 0 {name=l188 lab=GP2}
C {lab_pin.sym} 1580 1800 0 0 {name=l189 lab=E2}
C {lab_pin.sym} 1620 1770 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 1620 1800 0 0 {name=l191 lab=VDD}
T {off: gate to VDD} 1540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MHN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l192 lab=GN2}
C {lab_pin.sym} 1980 1800 0 0 {name=l193 lab=E2}
C {lab_pin.sym} 2020 1830 0 0 {name=l194 lab=VBN}
C {lab_pin.sym} 2020 1800 0 0 {name=l195 lab=VSS}
T {gate switch: VBN to the DN segment 2} 1940 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=MHP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 0 {name=l196 lab=GN2}
C {lab_pin.sym} 2380 1800 0 0 {name=l197 lab=E2B}
C {lab_pin.sym} 2420 1770 0 0 {name=l198 lab=VBN}
C {lab_pin.sym} 2420 1800 0 0 {name=l199 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MHO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 0 {name=l200 lab=GN2}
C {lab_pin.sym} 2780 1800 0 0 {name=l201 lab=E2B}
C {lab_pin.sym} 2820 1830 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 2820 1800 0 0 {name=l203 lab=VSS}
T {off: gate to VSS} 2740 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MP0 l=1u w=40u ng=8 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l204 lab=PS0}
C {lab_pin.sym} -20 2100 0 0 {name=l205 lab=GP3}
C {lab_pin.sym} 20 2070 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 20 2100 0 0 {name=l207 lab=VDD}
T {UP source, base: 20 units, 250 uA (code 0) (unit w 40u l 1u, as the master)} -60 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MPC0 l=0.3u w=20u ng=4 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l208 lab=PA}
C {lab_pin.sym} 380 2100 0 0 {name=l209 lab=VBPC}
C {lab_pin.sym} 420 2070 0 0 {name=l210 lab=PS0}
C {lab_pin.sym} 420 2100 0 0 {name=l211 lab=VDD}
T {UP cascodes, one a unit (w 20u l 0.3u: low overdrive for headroom at VCTRL = vdd - 0.3 V, where 10u/0.5u left UP 4 % low at ff_hot)} 340 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MN0 l=1u w=8u ng=2 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l212 lab=NS}
C {lab_pin.sym} 780 2100 0 0 {name=l213 lab=GN3}
C {lab_pin.sym} 820 2130 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 820 2100 0 0 {name=l215 lab=VSS}
T {DN sink, base: 20 units, 250 uA (code 0) (unit w 8u l 1u, long for matching)} 740 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MNC0 l=0.5u w=4u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l216 lab=NA}
C {lab_pin.sym} 1180 2100 0 0 {name=l217 lab=VBNR}
C {lab_pin.sym} 1220 2130 0 0 {name=l218 lab=NS}
C {lab_pin.sym} 1220 2100 0 0 {name=l219 lab=VSS}
T {DN cascodes, one a unit (w 4u l 0.5u: 8u/1u doubled the capacitance on NA and the DN charge error)} 1140 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MP1 l=1u w=40u ng=8 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l220 lab=PS1}
C {lab_pin.sym} 1580 2100 0 0 {name=l221 lab=GP0}
C {lab_pin.sym} 1620 2070 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} 1620 2100 0 0 {name=l223 lab=VDD}
T {UP source, ICP0 segment: 5 units, 62.5 uA (unit w 40u l 1u, as the master)} 1540 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=MPC1 l=0.3u w=20u ng=4 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 0 {name=l224 lab=PA}
C {lab_pin.sym} 1980 2100 0 0 {name=l225 lab=VBPC}
C {lab_pin.sym} 2020 2070 0 0 {name=l226 lab=PS1}
C {lab_pin.sym} 2020 2100 0 0 {name=l227 lab=VDD}
T {UP cascodes, one a unit (w 20u l 0.3u: low overdrive for headroom at VCTRL = vdd - 0.3 V, where 10u/0.5u left UP 4 % low at ff_hot)} 1940 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=MN1 l=1u w=8u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l228 lab=NS}
C {lab_pin.sym} 2380 2100 0 0 {name=l229 lab=GN0}
C {lab_pin.sym} 2420 2130 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 2420 2100 0 0 {name=l231 lab=VSS}
T {DN sink, ICP0 segment: 5 units, 62.5 uA (unit w 8u l 1u, long for matching)} 2340 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2100 0 0 {name=MNC1 l=0.5u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 0 {name=l232 lab=NA}
C {lab_pin.sym} 2780 2100 0 0 {name=l233 lab=VBNR}
C {lab_pin.sym} 2820 2130 0 0 {name=l234 lab=NS}
C {lab_pin.sym} 2820 2100 0 0 {name=l235 lab=VSS}
T {DN cascodes, one a unit (w 4u l 0.5u: 8u/1u doubled the capacitance on NA and the DN charge error)} 2740 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP2 l=1u w=40u ng=8 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l236 lab=PS2}
C {lab_pin.sym} -20 2400 0 0 {name=l237 lab=GP1}
C {lab_pin.sym} 20 2370 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=l239 lab=VDD}
T {UP source, ICP1 segment: 10 units, 125 uA (unit w 40u l 1u, as the master)} -60 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MPC2 l=0.3u w=20u ng=4 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l240 lab=PA}
C {lab_pin.sym} 380 2400 0 0 {name=l241 lab=VBPC}
C {lab_pin.sym} 420 2370 0 0 {name=l242 lab=PS2}
C {lab_pin.sym} 420 2400 0 0 {name=l243 lab=VDD}
T {UP cascodes, one a unit (w 20u l 0.3u: low overdrive for headroom at VCTRL = vdd - 0.3 V, where 10u/0.5u left UP 4 % low at ff_hot)} 340 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MN2 l=1u w=8u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l244 lab=NS}
C {lab_pin.sym} 780 2400 0 0 {name=l245 lab=GN1}
C {lab_pin.sym} 820 2430 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 820 2400 0 0 {name=l247 lab=VSS}
T {DN sink, ICP1 segment: 10 units, 125 uA (unit w 8u l 1u, long for matching)} 740 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNC2 l=0.5u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l248 lab=NA}
C {lab_pin.sym} 1180 2400 0 0 {name=l249 lab=VBNR}
C {lab_pin.sym} 1220 2430 0 0 {name=l250 lab=NS}
C {lab_pin.sym} 1220 2400 0 0 {name=l251 lab=VSS}
T {DN cascodes, one a unit (w 4u l 0.5u: 8u/1u doubled the capacitance on NA and the DN charge error)} 1140 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MP3 l=1u w=40u ng=8 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l252 lab=PS3}
C {lab_pin.sym} 1580 2400 0 0 {name=l253 lab=GP2}
C {lab_pin.sym} 1620 2370 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} 1620 2400 0 0 {name=l255 lab=VDD}
T {UP source, ICP2 segment: 20 units, 250 uA (unit w 40u l 1u, as the master)} 1540 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=MPC3 l=0.3u w=20u ng=4 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 0 {name=l256 lab=PA}
C {lab_pin.sym} 1980 2400 0 0 {name=l257 lab=VBPC}
C {lab_pin.sym} 2020 2370 0 0 {name=l258 lab=PS3}
C {lab_pin.sym} 2020 2400 0 0 {name=l259 lab=VDD}
T {UP cascodes, one a unit (w 20u l 0.3u: low overdrive for headroom at VCTRL = vdd - 0.3 V, where 10u/0.5u left UP 4 % low at ff_hot)} 1940 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=MN3 l=1u w=8u ng=2 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l260 lab=NS}
C {lab_pin.sym} 2380 2400 0 0 {name=l261 lab=GN2}
C {lab_pin.sym} 2420 2430 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 2420 2400 0 0 {name=l263 lab=VSS}
T {DN sink, ICP2 segment: 20 units, 250 uA (unit w 8u l 1u, long for matching)} 2340 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MNC3 l=0.5u w=4u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 0 {name=l264 lab=NA}
C {lab_pin.sym} 2780 2400 0 0 {name=l265 lab=VBNR}
C {lab_pin.sym} 2820 2430 0 0 {name=l266 lab=NS}
C {lab_pin.sym} 2820 2400 0 0 {name=l267 lab=VSS}
T {DN cascodes, one a unit (w 4u l 0.5u: 8u/1u doubled the capacitance on NA and the DN charge error)} 2740 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MNL1UA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l268 lab=L1U}
C {lab_pin.sym} -20 2700 0 0 {name=l269 lab=UP}
C {lab_pin.sym} 20 2730 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 20 2700 0 0 {name=l271 lab=VSS}
T {L1U = NOR(UP, L2U), cross-coupled with its partner straight from the PFD: a switch turns off only once its partner is on (make before break by logic, not by device ratios); pull-down, the making edge (4u; the same devices on UP and DN)} -60 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MNL1UB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l272 lab=L1U}
C {lab_pin.sym} 380 2700 0 0 {name=l273 lab=L2U}
C {lab_pin.sym} 420 2730 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 420 2700 0 0 {name=l275 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=MPL1UA l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2730 0 0 {name=l276 lab=SL1U}
C {lab_pin.sym} 780 2700 0 0 {name=l277 lab=UP}
C {lab_pin.sym} 820 2670 0 0 {name=l278 lab=VDD}
C {lab_pin.sym} 820 2700 0 0 {name=l279 lab=VDD}
T {series pull-up: the breaking edge, only once the partner is low (10u each)} 740 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=MPL1UB l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 0 {name=l280 lab=L1U}
C {lab_pin.sym} 1180 2700 0 0 {name=l281 lab=L2U}
C {lab_pin.sym} 1220 2670 0 0 {name=l282 lab=SL1U}
C {lab_pin.sym} 1220 2700 0 0 {name=l283 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=MNL2UA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l284 lab=L2U}
C {lab_pin.sym} 1580 2700 0 0 {name=l285 lab=UPB}
C {lab_pin.sym} 1620 2730 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 1620 2700 0 0 {name=l287 lab=VSS}
T {L2U = NOR(UPB, L1U), same devices} 1540 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=MNL2UB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l288 lab=L2U}
C {lab_pin.sym} 1980 2700 0 0 {name=l289 lab=L1U}
C {lab_pin.sym} 2020 2730 0 0 {name=l290 lab=VSS}
C {lab_pin.sym} 2020 2700 0 0 {name=l291 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2700 0 0 {name=MPL2UA l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2730 0 0 {name=l292 lab=SL2U}
C {lab_pin.sym} 2380 2700 0 0 {name=l293 lab=UPB}
C {lab_pin.sym} 2420 2670 0 0 {name=l294 lab=VDD}
C {lab_pin.sym} 2420 2700 0 0 {name=l295 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2700 0 0 {name=MPL2UB l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2730 0 0 {name=l296 lab=L2U}
C {lab_pin.sym} 2780 2700 0 0 {name=l297 lab=L1U}
C {lab_pin.sym} 2820 2670 0 0 {name=l298 lab=SL2U}
C {lab_pin.sym} 2820 2700 0 0 {name=l299 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNL1DA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l300 lab=L1D}
C {lab_pin.sym} -20 3000 0 0 {name=l301 lab=DN}
C {lab_pin.sym} 20 3030 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 20 3000 0 0 {name=l303 lab=VSS}
T {L1D = NOR(DN, L2D), cross-coupled with its partner straight from the PFD: a switch turns off only once its partner is on (make before break by logic, not by device ratios); pull-down, the making edge (4u; the same devices on UP and DN)} -60 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MNL1DB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l304 lab=L1D}
C {lab_pin.sym} 380 3000 0 0 {name=l305 lab=L2D}
C {lab_pin.sym} 420 3030 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 420 3000 0 0 {name=l307 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MPL1DA l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3030 0 0 {name=l308 lab=SL1D}
C {lab_pin.sym} 780 3000 0 0 {name=l309 lab=DN}
C {lab_pin.sym} 820 2970 0 0 {name=l310 lab=VDD}
C {lab_pin.sym} 820 3000 0 0 {name=l311 lab=VDD}
T {series pull-up: the breaking edge, only once the partner is low (10u each)} 740 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MPL1DB l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 0 {name=l312 lab=L1D}
C {lab_pin.sym} 1180 3000 0 0 {name=l313 lab=L2D}
C {lab_pin.sym} 1220 2970 0 0 {name=l314 lab=SL1D}
C {lab_pin.sym} 1220 3000 0 0 {name=l315 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=MNL2DA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 0 {name=l316 lab=L2D}
C {lab_pin.sym} 1580 3000 0 0 {name=l317 lab=DNB}
C {lab_pin.sym} 1620 3030 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 1620 3000 0 0 {name=l319 lab=VSS}
T {L2D = NOR(DNB, L1D), same devices} 1540 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MNL2DB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 0 {name=l320 lab=L2D}
C {lab_pin.sym} 1980 3000 0 0 {name=l321 lab=L1D}
C {lab_pin.sym} 2020 3030 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 2020 3000 0 0 {name=l323 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3000 0 0 {name=MPL2DA l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3030 0 0 {name=l324 lab=SL2D}
C {lab_pin.sym} 2380 3000 0 0 {name=l325 lab=DNB}
C {lab_pin.sym} 2420 2970 0 0 {name=l326 lab=VDD}
C {lab_pin.sym} 2420 3000 0 0 {name=l327 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MPL2DB l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3030 0 0 {name=l328 lab=L2D}
C {lab_pin.sym} 2780 3000 0 0 {name=l329 lab=L1D}
C {lab_pin.sym} 2820 2970 0 0 {name=l330 lab=SL2D}
C {lab_pin.sym} 2820 3000 0 0 {name=l331 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MPBM1U l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l332 lab=M1U}
C {lab_pin.sym} -20 3300 0 0 {name=l333 lab=L1U}
C {lab_pin.sym} 20 3270 0 0 {name=l334 lab=VDD}
C {lab_pin.sym} 20 3300 0 0 {name=l335 lab=VDD}
T {buffer for the UP switch: first inverter (3u/1.5u)} -60 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=MNBM1U l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3270 0 0 {name=l336 lab=M1U}
C {lab_pin.sym} 380 3300 0 0 {name=l337 lab=L1U}
C {lab_pin.sym} 420 3330 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 420 3300 0 0 {name=l339 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=MPBGU l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3330 0 0 {name=l340 lab=GU}
C {lab_pin.sym} 780 3300 0 0 {name=l341 lab=M1U}
C {lab_pin.sym} 820 3270 0 0 {name=l342 lab=VDD}
C {lab_pin.sym} 820 3300 0 0 {name=l343 lab=VDD}
T {second inverter drives the switch and the dummy on its gate (8u/4u)} 740 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=MNBGU l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 0 {name=l344 lab=GU}
C {lab_pin.sym} 1180 3300 0 0 {name=l345 lab=M1U}
C {lab_pin.sym} 1220 3330 0 0 {name=l346 lab=VSS}
C {lab_pin.sym} 1220 3300 0 0 {name=l347 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3300 0 0 {name=MPBM2U l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3330 0 0 {name=l348 lab=M2U}
C {lab_pin.sym} 1580 3300 0 0 {name=l349 lab=L2U}
C {lab_pin.sym} 1620 3270 0 0 {name=l350 lab=VDD}
C {lab_pin.sym} 1620 3300 0 0 {name=l351 lab=VDD}
T {buffer for the UP idle switch: first inverter (3u/1.5u)} 1540 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=MNBM2U l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 0 {name=l352 lab=M2U}
C {lab_pin.sym} 1980 3300 0 0 {name=l353 lab=L2U}
C {lab_pin.sym} 2020 3330 0 0 {name=l354 lab=VSS}
C {lab_pin.sym} 2020 3300 0 0 {name=l355 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3300 0 0 {name=MPBGUD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3330 0 0 {name=l356 lab=GUD}
C {lab_pin.sym} 2380 3300 0 0 {name=l357 lab=M2U}
C {lab_pin.sym} 2420 3270 0 0 {name=l358 lab=VDD}
C {lab_pin.sym} 2420 3300 0 0 {name=l359 lab=VDD}
T {second inverter drives the switch and the dummy on its gate (8u/4u)} 2340 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3300 0 0 {name=MNBGUD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3270 0 0 {name=l360 lab=GUD}
C {lab_pin.sym} 2780 3300 0 0 {name=l361 lab=M2U}
C {lab_pin.sym} 2820 3330 0 0 {name=l362 lab=VSS}
C {lab_pin.sym} 2820 3300 0 0 {name=l363 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPBGD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l364 lab=TGD}
C {lab_pin.sym} -20 3600 0 0 {name=l365 lab=L1D}
C {lab_pin.sym} 20 3570 0 0 {name=l366 lab=VDD}
C {lab_pin.sym} 20 3600 0 0 {name=l367 lab=VDD}
T {one inverter for the DN switch (the same as the UP second inverter) ...} -60 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=MNBGD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l368 lab=TGD}
C {lab_pin.sym} 380 3600 0 0 {name=l369 lab=L1D}
C {lab_pin.sym} 420 3630 0 0 {name=l370 lab=VSS}
C {lab_pin.sym} 420 3600 0 0 {name=l371 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MTNGD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3570 0 0 {name=l372 lab=GD}
C {lab_pin.sym} 780 3600 0 0 {name=l373 lab=VDD}
C {lab_pin.sym} 820 3630 0 0 {name=l374 lab=TGD}
C {lab_pin.sym} 820 3600 0 0 {name=l375 lab=VSS}
T {... and an always-on transmission gate in place of the UP side first inverter, so DN switches turn when UP switches do (2u/3u)} 740 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3600 0 0 {name=MTPGD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3630 0 0 {name=l376 lab=GD}
C {lab_pin.sym} 1180 3600 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} 1220 3570 0 0 {name=l378 lab=TGD}
C {lab_pin.sym} 1220 3600 0 0 {name=l379 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3600 0 0 {name=MPBGDD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3630 0 0 {name=l380 lab=TGDD}
C {lab_pin.sym} 1580 3600 0 0 {name=l381 lab=L2D}
C {lab_pin.sym} 1620 3570 0 0 {name=l382 lab=VDD}
C {lab_pin.sym} 1620 3600 0 0 {name=l383 lab=VDD}
T {one inverter for the DN idle switch (the same as the UP second inverter) ...} 1540 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3600 0 0 {name=MNBGDD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=l384 lab=TGDD}
C {lab_pin.sym} 1980 3600 0 0 {name=l385 lab=L2D}
C {lab_pin.sym} 2020 3630 0 0 {name=l386 lab=VSS}
C {lab_pin.sym} 2020 3600 0 0 {name=l387 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3600 0 0 {name=MTNGDD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3570 0 0 {name=l388 lab=GDD}
C {lab_pin.sym} 2380 3600 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} 2420 3630 0 0 {name=l390 lab=TGDD}
C {lab_pin.sym} 2420 3600 0 0 {name=l391 lab=VSS}
T {... and an always-on transmission gate in place of the UP side first inverter, so DN switches turn when UP switches do (2u/3u)} 2340 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3600 0 0 {name=MTPGDD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3630 0 0 {name=l392 lab=GDD}
C {lab_pin.sym} 2780 3600 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 2820 3570 0 0 {name=l394 lab=TGDD}
C {lab_pin.sym} 2820 3600 0 0 {name=l395 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MSU l=0.13u w=15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3930 0 0 {name=l396 lab=VCTRL}
C {lab_pin.sym} -20 3900 0 0 {name=l397 lab=GU}
C {lab_pin.sym} 20 3870 0 0 {name=l398 lab=PA}
C {lab_pin.sym} 20 3900 0 0 {name=l399 lab=PA}
T {UP switch 15u, its n-well on PA, no body effect. 12u dropped 80 mV at VCTRL = vdd - 0.3 V, and 24u raised the charge slope error at slow by 3 %} -60 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3900 0 0 {name=MSUD l=0.13u w=15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3930 0 0 {name=l400 lab=VBUF}
C {lab_pin.sym} 380 3900 0 0 {name=l401 lab=GUD}
C {lab_pin.sym} 420 3870 0 0 {name=l402 lab=PA}
C {lab_pin.sym} 420 3900 0 0 {name=l403 lab=PA}
T {UP idle branch to the buffer, same size} 340 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3900 0 0 {name=MXU l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3930 0 0 {name=l404 lab=VCTRL}
C {lab_pin.sym} 780 3900 0 0 {name=l405 lab=GUD}
C {lab_pin.sym} 820 3870 0 0 {name=l406 lab=VCTRL}
C {lab_pin.sym} 820 3900 0 0 {name=l407 lab=PA}
T {dummy, half the UP switch, driven in antiphase: cancels its gate feedthrough and channel charge on VCTRL} 740 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3900 0 0 {name=MYU l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3930 0 0 {name=l408 lab=VBUF}
C {lab_pin.sym} 1180 3900 0 0 {name=l409 lab=GU}
C {lab_pin.sym} 1220 3870 0 0 {name=l410 lab=VBUF}
C {lab_pin.sym} 1220 3900 0 0 {name=l411 lab=PA}
T {dummy on the idle side, driven by GU: the same gate load on GU as MXU puts on GUD, so both switch edges keep one speed} 1140 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3900 0 0 {name=MSD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 0 {name=l412 lab=VCTRL}
C {lab_pin.sym} 1580 3900 0 0 {name=l413 lab=GD}
C {lab_pin.sym} 1620 3930 0 0 {name=l414 lab=NA}
C {lab_pin.sym} 1620 3900 0 0 {name=l415 lab=VSS}
T {DN switch 8u (small, as the UP switch)} 1540 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3900 0 0 {name=MSDD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3870 0 0 {name=l416 lab=VBUF}
C {lab_pin.sym} 1980 3900 0 0 {name=l417 lab=GDD}
C {lab_pin.sym} 2020 3930 0 0 {name=l418 lab=NA}
C {lab_pin.sym} 2020 3900 0 0 {name=l419 lab=VSS}
T {DN idle branch to the buffer, same size} 1940 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3900 0 0 {name=MXD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3870 0 0 {name=l420 lab=VCTRL}
C {lab_pin.sym} 2380 3900 0 0 {name=l421 lab=GDD}
C {lab_pin.sym} 2420 3930 0 0 {name=l422 lab=VCTRL}
C {lab_pin.sym} 2420 3900 0 0 {name=l423 lab=VSS}
T {dummy, half the DN switch, in antiphase} 2340 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3900 0 0 {name=MYD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3870 0 0 {name=l424 lab=VBUF}
C {lab_pin.sym} 2780 3900 0 0 {name=l425 lab=GD}
C {lab_pin.sym} 2820 3930 0 0 {name=l426 lab=VBUF}
C {lab_pin.sym} 2820 3900 0 0 {name=l427 lab=VSS}
T {dummy on the idle side, driven by GD: balances the gate loads of GD and GDD} 2740 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MBN1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l428 lab=BND}
C {lab_pin.sym} -20 4200 0 0 {name=l429 lab=VCTRL}
C {lab_pin.sym} 20 4230 0 0 {name=l430 lab=TBN}
C {lab_pin.sym} 20 4200 0 0 {name=l431 lab=VSS}
T {NMOS pair 16u/0.5u: VBUF must equal VCTRL within a few mV with the idle branches unequal by the pump mismatch (8u pairs and 20 uA tails left 25 mV in some mismatch samples: NA and PA then jump at each edge); works with VCTRL above about 0.5 V} -60 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4200 0 0 {name=MBN2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4170 0 0 {name=l432 lab=VBUF}
C {lab_pin.sym} 380 4200 0 0 {name=l433 lab=VBUF}
C {lab_pin.sym} 420 4230 0 0 {name=l434 lab=TBN}
C {lab_pin.sym} 420 4200 0 0 {name=l435 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4200 0 0 {name=MBN3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4230 0 0 {name=l436 lab=BND}
C {lab_pin.sym} 780 4200 0 0 {name=l437 lab=BND}
C {lab_pin.sym} 820 4170 0 0 {name=l438 lab=VDD}
C {lab_pin.sym} 820 4200 0 0 {name=l439 lab=VDD}
T {mirror load 20u/1u: low Vsg keeps the NMOS pair out of triode up to VCTRL about 0.95 V} 740 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4200 0 0 {name=MBN4 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4230 0 0 {name=l440 lab=VBUF}
C {lab_pin.sym} 1180 4200 0 0 {name=l441 lab=BND}
C {lab_pin.sym} 1220 4170 0 0 {name=l442 lab=VDD}
C {lab_pin.sym} 1220 4200 0 0 {name=l443 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4200 0 0 {name=MBP1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4230 0 0 {name=l444 lab=BPD}
C {lab_pin.sym} 1580 4200 0 0 {name=l445 lab=VCTRL}
C {lab_pin.sym} 1620 4170 0 0 {name=l446 lab=TBP}
C {lab_pin.sym} 1620 4200 0 0 {name=l447 lab=VDD}
T {PMOS pair 32u/0.5u, as the NMOS pair; works with VCTRL below about 0.65 V} 1540 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4200 0 0 {name=MBP2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4230 0 0 {name=l448 lab=VBUF}
C {lab_pin.sym} 1980 4200 0 0 {name=l449 lab=VBUF}
C {lab_pin.sym} 2020 4170 0 0 {name=l450 lab=TBP}
C {lab_pin.sym} 2020 4200 0 0 {name=l451 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4200 0 0 {name=MBP3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 4170 0 0 {name=l452 lab=BPD}
C {lab_pin.sym} 2380 4200 0 0 {name=l453 lab=BPD}
C {lab_pin.sym} 2420 4230 0 0 {name=l454 lab=VSS}
C {lab_pin.sym} 2420 4200 0 0 {name=l455 lab=VSS}
T {mirror load 10u/1u: low Vgs, so the PMOS pair works down to VCTRL about 0.1 V} 2340 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4200 0 0 {name=MBP4 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 4170 0 0 {name=l456 lab=VBUF}
C {lab_pin.sym} 2780 4200 0 0 {name=l457 lab=BPD}
C {lab_pin.sym} 2820 4230 0 0 {name=l458 lab=VSS}
C {lab_pin.sym} 2820 4200 0 0 {name=l459 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 4500 0 0 {name=CB model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4470 0 0 {name=l460 lab=VBUF}
C {lab_pin.sym} 0 4530 0 0 {name=l461 lab=VSS}
T {about 2 pF: holds the idle branch while only one side is on} -60 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4500 0 0 {name=MQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4470 0 0 {name=l462 lab=VCTRL}
C {lab_pin.sym} 380 4500 0 0 {name=l463 lab=PRE}
C {lab_pin.sym} 420 4530 0 0 {name=l464 lab=VMID}
C {lab_pin.sym} 420 4500 0 0 {name=l465 lab=VSS}
T {precharge to VMID (band search only); small for low leakage} 340 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4500 0 0 {name=MQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4530 0 0 {name=l466 lab=VCTRL}
C {lab_pin.sym} 780 4500 0 0 {name=l467 lab=PREB}
C {lab_pin.sym} 820 4470 0 0 {name=l468 lab=VMID}
C {lab_pin.sym} 820 4500 0 0 {name=l469 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1200 4500 0 0 {name=CW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 4470 0 0 {name=l470 lab=VCTRL}
C {lab_pin.sym} 1200 4530 0 0 {name=l471 lab=VSS}
T {wire load: route to the filter and varactors} 1140 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4500 0 0 {name=MRT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4530 0 0 {name=l472 lab=TR}
C {lab_pin.sym} 1580 4500 0 0 {name=l473 lab=VBPB}
C {lab_pin.sym} 1620 4470 0 0 {name=l474 lab=VDD}
C {lab_pin.sym} 1620 4500 0 0 {name=l475 lab=VDD}
T {10 uA tail of the DN cascode amplifier} 1540 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4500 0 0 {name=MRI1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4530 0 0 {name=l476 lab=DL}
C {lab_pin.sym} 1980 4500 0 0 {name=l477 lab=RN}
C {lab_pin.sym} 2020 4470 0 0 {name=l478 lab=TR}
C {lab_pin.sym} 2020 4500 0 0 {name=l479 lab=VDD}
T {regulated DN cascode: a PMOS pair holds NS, the pump sinks' drain, at RN, the reference sinks' drain, at every VCTRL (the bare cascode left NS 75 mV above RN at ff_hot, DN 6 % high); 10u/1u for a small offset, inputs at 0.12 to 0.22 V} 1940 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 4500 0 0 {name=MRI2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 4530 0 0 {name=l480 lab=VBNR}
C {lab_pin.sym} 2380 4500 0 0 {name=l481 lab=NS}
C {lab_pin.sym} 2420 4470 0 0 {name=l482 lab=TR}
C {lab_pin.sym} 2420 4500 0 0 {name=l483 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4500 0 0 {name=MRL1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 4470 0 0 {name=l484 lab=DL}
C {lab_pin.sym} 2780 4500 0 0 {name=l485 lab=DL}
C {lab_pin.sym} 2820 4530 0 0 {name=l486 lab=VSS}
C {lab_pin.sym} 2820 4500 0 0 {name=l487 lab=VSS}
T {mirror load 2u/4u, long so that its drains 0.05 to 0.1 V apart leave NS within 3 mV of RN at tt, slow and fast (2u/1u left it 7 to 9 mV low, DN 0.5 % low); its output VBNR drives the DN cascode gates, whose capacitance sets the dominant pole} 2740 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MRL2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 0 {name=l488 lab=VBNR}
C {lab_pin.sym} -20 4800 0 0 {name=l489 lab=DL}
C {lab_pin.sym} 20 4830 0 0 {name=l490 lab=VSS}
C {lab_pin.sym} 20 4800 0 0 {name=l491 lab=VSS}
