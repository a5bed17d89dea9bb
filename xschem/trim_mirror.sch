v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit: 3u/30u, 90 nA, 90 um2 for 0.3% matching} 200 -520 0 0 0.2 0.2 {}
T {n0 = 55 units} 200 -470 0 0 0.2 0.2 {}
T {1 unit} 400 -470 0 0 0.2 0.2 {}
T {2 units} 600 -470 0 0 0.2 0.2 {}
T {4 units} 800 -470 0 0 0.2 0.2 {}
T {8 units} 1000 -470 0 0 0.2 0.2 {}
T {16 units} 1200 -470 0 0 0.2 0.2 {}
T {i_cas, 22 units} 1400 -470 0 0 0.2 0.2 {}
T {switches 1u/1u per unit, equal drop in every group, long against leakage} 200 -190 0 0 0.2 0.2 {}
T {always on, matches the switched groups} 200 -170 0 0 0.2 0.2 {}
T {trim inverters, static} 400 -30 0 0 0.2 0.2 {}
T {hold pull-up, 0.1 to 0.2 uA} 1600 -520 0 0 0.2 0.2 {}
T {vcas sense, sized as the cascode gate diode} 1600 -370 0 0 0.2 0.2 {}
T {stack drain hold, 2u long to keep its leak near 6 nA at ff and 85 C} 1600 -220 0 0 0.2 0.2 {}
T {vcas slews at about a third of the rate of vbn. left alone, vbn runs ahead while the stack cascode is still off, and the units then carry twice their current. the hold pulls the stack drain low until vcas is near its working value, and bias_amp, reading a drain far below its set point, keeps vbn low meanwhile.} 1600 -60 0 0 0.2 0.2 {}
C {iopin.sym} -100 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -440 0 0 {name=p3 lab=VBP}
C {ipin.sym} -100 -410 0 0 {name=p4 lab=TRIM4}
C {ipin.sym} -100 -380 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -100 -350 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -100 -320 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -100 -290 0 0 {name=p8 lab=TRIM0}
C {opin.sym} -100 -260 0 0 {name=p9 lab=IT}
C {opin.sym} -100 -230 0 0 {name=p10 lab=ICAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MF l=30u w=165u ng=55 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -370 0 0 {name=l3 lab=DF}
C {lab_pin.sym} 220 -400 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MU1 l=30u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=D1}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MU2 l=30u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 620 -370 0 0 {name=l11 lab=D2}
C {lab_pin.sym} 620 -400 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MU4 l=30u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 820 -370 0 0 {name=l15 lab=D4}
C {lab_pin.sym} 820 -400 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MU8 l=30u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1020 -370 0 0 {name=l19 lab=D8}
C {lab_pin.sym} 1020 -400 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MU16 l=30u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1220 -370 0 0 {name=l23 lab=D16}
C {lab_pin.sym} 1220 -400 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MC l=30u w=66u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1420 -370 0 0 {name=l27 lab=DC}
C {lab_pin.sym} 1420 -400 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=SF l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l29 lab=DF}
C {lab_pin.sym} 180 -250 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 220 -220 0 0 {name=l31 lab=IT}
C {lab_pin.sym} 220 -250 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=S1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l33 lab=D1}
C {lab_pin.sym} 380 -250 0 0 {name=l34 lab=TB0}
C {lab_pin.sym} 420 -220 0 0 {name=l35 lab=IT}
C {lab_pin.sym} 420 -250 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=S2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l37 lab=D2}
C {lab_pin.sym} 580 -250 0 0 {name=l38 lab=TB1}
C {lab_pin.sym} 620 -220 0 0 {name=l39 lab=IT}
C {lab_pin.sym} 620 -250 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=S4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l41 lab=D4}
C {lab_pin.sym} 780 -250 0 0 {name=l42 lab=TB2}
C {lab_pin.sym} 820 -220 0 0 {name=l43 lab=IT}
C {lab_pin.sym} 820 -250 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=S8 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l45 lab=D8}
C {lab_pin.sym} 980 -250 0 0 {name=l46 lab=TB3}
C {lab_pin.sym} 1020 -220 0 0 {name=l47 lab=IT}
C {lab_pin.sym} 1020 -250 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=S16 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l49 lab=D16}
C {lab_pin.sym} 1180 -250 0 0 {name=l50 lab=TB4}
C {lab_pin.sym} 1220 -220 0 0 {name=l51 lab=IT}
C {lab_pin.sym} 1220 -250 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=SC l=1u w=22u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 0 {name=l53 lab=DC}
C {lab_pin.sym} 1380 -250 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1420 -220 0 0 {name=l55 lab=ICAS}
C {lab_pin.sym} 1420 -250 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l58 lab=TRIM0}
C {lab_pin.sym} 420 -70 0 0 {name=l59 lab=TB0}
C {lab_pin.sym} 420 -100 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l61 lab=TB0}
C {lab_pin.sym} 380 20 0 0 {name=l62 lab=TRIM0}
C {lab_pin.sym} 420 50 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 420 20 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l66 lab=TRIM1}
C {lab_pin.sym} 620 -70 0 0 {name=l67 lab=TB1}
C {lab_pin.sym} 620 -100 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 0 {name=l69 lab=TB1}
C {lab_pin.sym} 580 20 0 0 {name=l70 lab=TRIM1}
C {lab_pin.sym} 620 50 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 620 20 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l74 lab=TRIM2}
C {lab_pin.sym} 820 -70 0 0 {name=l75 lab=TB2}
C {lab_pin.sym} 820 -100 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 0 {name=l77 lab=TB2}
C {lab_pin.sym} 780 20 0 0 {name=l78 lab=TRIM2}
C {lab_pin.sym} 820 50 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 20 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MIP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l82 lab=TRIM3}
C {lab_pin.sym} 1020 -70 0 0 {name=l83 lab=TB3}
C {lab_pin.sym} 1020 -100 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 0 {name=l85 lab=TB3}
C {lab_pin.sym} 980 20 0 0 {name=l86 lab=TRIM3}
C {lab_pin.sym} 1020 50 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1020 20 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MIP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l90 lab=TRIM4}
C {lab_pin.sym} 1220 -70 0 0 {name=l91 lab=TB4}
C {lab_pin.sym} 1220 -100 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 20 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 0 {name=l93 lab=TB4}
C {lab_pin.sym} 1180 20 0 0 {name=l94 lab=TRIM4}
C {lab_pin.sym} 1220 50 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 20 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -470 0 0 {name=MHU l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -500 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1630 -470 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1670 -440 0 0 {name=l99 lab=HOLD_B}
C {lab_pin.sym} 1670 -470 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -320 0 0 {name=MHS l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -350 0 0 {name=l101 lab=HOLD_B}
C {lab_pin.sym} 1630 -320 0 0 {name=l102 lab=ICAS}
C {lab_pin.sym} 1670 -290 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1670 -320 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -170 0 0 {name=MHD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -200 0 0 {name=l105 lab=IT}
C {lab_pin.sym} 1630 -170 0 0 {name=l106 lab=HOLD_B}
C {lab_pin.sym} 1670 -140 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1670 -170 0 0 {name=l108 lab=VSS}
