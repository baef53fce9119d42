v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmpwin: two StrongARM comparators with SR latches; ABOVE = VCTRL > VHI (NMOS input), BELOW = VCTRL < VLO (PMOS input); inputs behind equal RC isolation against kickback} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=CMPCK}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=VLO}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=VHI}
C {opin.sym} -400 -120 0 0 {name=p7 lab=ABOVE}
C {opin.sym} -400 -90 0 0 {name=p8 lab=BELOW}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RA1 w=0.5e-6 l=960e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {500 kOhm isolation: the kick charge returns within the CMPCK pulse, tau 1 us keeps it off the filter; the two VCTRL branches add ~4 uS to the filter (~60 uS at 4 MHz)} -40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VCA}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CA1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF holds the input during the decision (kick ~10 mV, common to both inputs); with 500 kOhm, tau 1 us} 360 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=VCA}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RA2 w=0.5e-6 l=960e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=VHI}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=VHA}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CA2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=VHA}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RB1 w=0.5e-6 l=960e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=VCTRL}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=VCB}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CB1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=VCB}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RB2 w=0.5e-6 l=960e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 lab=VLO}
C {lab_pin.sym} 2400 30 0 0 {name=l14 lab=VLB}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CB2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l15 lab=VLB}
C {lab_pin.sym} 2800 30 0 0 {name=l16 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 250 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {CKB: PMOS tail clock; one gate load on CMPCK} -40 310 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 250 0 0 {name=l17 lab=CMPCK}
C {lab_pin.sym} 40 250 0 1 {name=l18 lab=CKB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 250 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {CK: NMOS tail clock, same delay class as CKB} 360 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 250 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 440 250 0 1 {name=l20 lab=CK}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail switch, weak: a slower integration gives the pair more gain before the latch} 760 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 220 0 1 {name=l21 lab=TA}
C {lab_pin.sym} 780 250 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 820 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair 4u/1u: WL = 4 um2, Pelgrom sigma(dVt) 2.8 mV for the pair} 1160 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 220 0 1 {name=l25 lab=PA}
C {lab_pin.sym} 1180 250 0 0 {name=l26 lab=VCA}
C {lab_pin.sym} 1220 280 0 1 {name=l27 lab=TA}
C {lab_pin.sym} 1220 250 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, VHI side} 1560 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 220 0 1 {name=l29 lab=QA}
C {lab_pin.sym} 1580 250 0 0 {name=l30 lab=VHA}
C {lab_pin.sym} 1620 280 0 1 {name=l31 lab=TA}
C {lab_pin.sym} 1620 250 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MA3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS latch, WL = 1 um2: its offset is divided by the pair's gain} 1960 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 220 0 1 {name=l33 lab=DMA}
C {lab_pin.sym} 1980 250 0 0 {name=l34 lab=DPA}
C {lab_pin.sym} 2020 280 0 1 {name=l35 lab=PA}
C {lab_pin.sym} 2020 250 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MA4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l37 lab=DPA}
C {lab_pin.sym} 2380 250 0 0 {name=l38 lab=DMA}
C {lab_pin.sym} 2420 280 0 1 {name=l39 lab=QA}
C {lab_pin.sym} 2420 250 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 250 0 0 {name=MA5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS latch} 2760 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 280 0 1 {name=l41 lab=DMA}
C {lab_pin.sym} 2780 250 0 0 {name=l42 lab=DPA}
C {lab_pin.sym} 2820 220 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2820 250 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MA6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l45 lab=DPA}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=DMA}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MA7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset to VDD while CK low} 360 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 530 0 1 {name=l49 lab=DMA}
C {lab_pin.sym} 380 500 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 420 470 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 420 500 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l53 lab=DPA}
C {lab_pin.sym} 780 500 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 820 470 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 820 500 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MA9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {resets the inner nodes too: no memory of the last decision} 1160 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 530 0 1 {name=l57 lab=PA}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 1220 470 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MA10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l61 lab=QA}
C {lab_pin.sym} 1580 500 0 0 {name=l62 lab=CK}
C {lab_pin.sym} 1620 470 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1620 500 0 1 {name=l64 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 500 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {equal, state-free loads on DMA and DPA (a latch gate's input charge depends on its state)} 1960 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 500 0 0 {name=l65 lab=DMA}
C {lab_pin.sym} 2040 500 0 1 {name=l66 lab=SA}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 500 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 500 0 0 {name=l67 lab=DPA}
C {lab_pin.sym} 2440 500 0 1 {name=l68 lab=RA}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 500 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {NOR SR latch: SA high (VCTRL > VHI) sets QA1} 2760 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 480 0 0 {name=l69 lab=SA}
C {lab_pin.sym} 2740 520 0 0 {name=l70 lab=QA1}
C {lab_pin.sym} 2860 500 0 1 {name=l71 lab=QBA}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 750 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 730 0 0 {name=l72 lab=RA}
C {lab_pin.sym} -60 770 0 0 {name=l73 lab=QBA}
C {lab_pin.sym} 60 750 0 1 {name=l74 lab=QA1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 750 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {output buffer to the logic} 360 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 750 0 0 {name=l75 lab=QA1}
C {lab_pin.sym} 440 750 0 1 {name=l76 lab=ABOVE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail switch, weak (2x NMOS tail for mobility)} 760 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 780 0 1 {name=l77 lab=TB}
C {lab_pin.sym} 780 750 0 0 {name=l78 lab=CKB}
C {lab_pin.sym} 820 720 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 820 750 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair 4u/1u: PMOS Pelgrom sigma(dVt) 1.6 mV for the pair} 1160 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 780 0 1 {name=l81 lab=PB}
C {lab_pin.sym} 1180 750 0 0 {name=l82 lab=VCB}
C {lab_pin.sym} 1220 720 0 1 {name=l83 lab=TB}
C {lab_pin.sym} 1220 750 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 750 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, VLO side} 1560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 780 0 1 {name=l85 lab=QB}
C {lab_pin.sym} 1580 750 0 0 {name=l86 lab=VLB}
C {lab_pin.sym} 1620 720 0 1 {name=l87 lab=TB}
C {lab_pin.sym} 1620 750 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 750 0 0 {name=MB3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS latch} 1960 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 780 0 1 {name=l89 lab=UMB}
C {lab_pin.sym} 1980 750 0 0 {name=l90 lab=UPB}
C {lab_pin.sym} 2020 720 0 1 {name=l91 lab=PB}
C {lab_pin.sym} 2020 750 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 750 0 0 {name=MB4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 780 0 1 {name=l93 lab=UPB}
C {lab_pin.sym} 2380 750 0 0 {name=l94 lab=UMB}
C {lab_pin.sym} 2420 720 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 2420 750 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 750 0 0 {name=MB5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS latch} 2760 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 720 0 1 {name=l97 lab=UMB}
C {lab_pin.sym} 2780 750 0 0 {name=l98 lab=UPB}
C {lab_pin.sym} 2820 780 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2820 750 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MB6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l101 lab=UPB}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=UMB}
C {lab_pin.sym} 20 1030 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset to VSS while CKB high} 360 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 970 0 1 {name=l105 lab=UMB}
C {lab_pin.sym} 380 1000 0 0 {name=l106 lab=CKB}
C {lab_pin.sym} 420 1030 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MB8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l109 lab=UPB}
C {lab_pin.sym} 780 1000 0 0 {name=l110 lab=CKB}
C {lab_pin.sym} 820 1030 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MB9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {resets the inner nodes} 1160 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 1 {name=l113 lab=PB}
C {lab_pin.sym} 1180 1000 0 0 {name=l114 lab=CKB}
C {lab_pin.sym} 1220 1030 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MB10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l117 lab=QB}
C {lab_pin.sym} 1580 1000 0 0 {name=l118 lab=CKB}
C {lab_pin.sym} 1620 1030 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1620 1000 0 1 {name=l120 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 1000 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {equal, state-free loads on UMB and UPB} 1960 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 1000 0 0 {name=l121 lab=UMB}
C {lab_pin.sym} 2040 1000 0 1 {name=l122 lab=SB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 1000 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 1000 0 0 {name=l123 lab=UPB}
C {lab_pin.sym} 2440 1000 0 1 {name=l124 lab=RB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2800 1000 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {NAND SR latch: SB low (VCTRL < VLO) sets QB1} 2760 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 980 0 0 {name=l125 lab=RB}
C {lab_pin.sym} 2740 1020 0 0 {name=l126 lab=QB1}
C {lab_pin.sym} 2860 1000 0 1 {name=l127 lab=QBB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1250 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1230 0 0 {name=l128 lab=SB}
C {lab_pin.sym} -60 1270 0 0 {name=l129 lab=QBB}
C {lab_pin.sym} 60 1250 0 1 {name=l130 lab=QB1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 1250 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {output buffer to the logic} 360 1310 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1250 0 0 {name=l131 lab=QB1}
C {lab_pin.sym} 440 1250 0 1 {name=l132 lab=BELOW}
C {sg13g2_pr/cap_cpara.sym} 800 1250 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {wire load: ~50 um to the logic} 760 1310 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1220 0 0 {name=l133 lab=ABOVE}
C {lab_pin.sym} 800 1280 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1250 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l135 lab=BELOW}
C {lab_pin.sym} 1200 1280 0 0 {name=l136 lab=VSS}
