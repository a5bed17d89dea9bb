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
T {segment 0, 4 units} 800 -470 0 0 0.2 0.2 {}
T {segment 1, 4 units} 1000 -470 0 0 0.2 0.2 {}
T {segment 2, 4 units} 1200 -470 0 0 0.2 0.2 {}
T {segment 3, 4 units} 1400 -470 0 0 0.2 0.2 {}
T {segment 4, 4 units} 1600 -470 0 0 0.2 0.2 {}
T {segment 5, 4 units} 1800 -470 0 0 0.2 0.2 {}
T {segment 6, 4 units} 2000 -470 0 0 0.2 0.2 {}
T {i_cas, 22 units} 2200 -470 0 0 0.2 0.2 {}
T {segment k is on while TRIM[4:2] exceeds k, so the carry from 3 to 4 swaps 7 units rather than 31} 800 -520 0 0 0.2 0.2 {}
T {switches 1u/1u per unit, equal drop in every group, long against leakage} 200 -190 0 0 0.2 0.2 {}
T {always on, matches the switched groups} 200 -170 0 0 0.2 0.2 {}
T {trim inverters, static} 400 -30 0 0 0.2 0.2 {}
T {segment decoder, static, 0.3u wide: at ff and 85 C a 0.5u long pmos leaks a tenth of a 0.13u one, while the nmos leaks least at 0.13u} 800 -60 0 0 0.2 0.2 {}
T {hold pull-up, 0.1 to 0.2 uA} 2400 -520 0 0 0.2 0.2 {}
T {vcas sense, sized as the cascode gate diode} 2400 -370 0 0 0.2 0.2 {}
T {stack drain hold, 2u long to keep its leak near 6 nA at ff and 85 C} 2400 -220 0 0 0.2 0.2 {}
T {vcas slews at about a third of the rate of vbn. left alone, vbn runs ahead while the stack cascode is still off, and the units then carry twice their current. the hold pulls the stack drain low until vcas is near its working value, and bias_amp, reading a drain far below its set point, keeps vbn low meanwhile.} 2400 -60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MS0 l=30u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 820 -370 0 0 {name=l15 lab=DS0}
C {lab_pin.sym} 820 -400 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MS1 l=30u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1020 -370 0 0 {name=l19 lab=DS1}
C {lab_pin.sym} 1020 -400 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MS2 l=30u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1220 -370 0 0 {name=l23 lab=DS2}
C {lab_pin.sym} 1220 -400 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MS3 l=30u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1420 -370 0 0 {name=l27 lab=DS3}
C {lab_pin.sym} 1420 -400 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MS4 l=30u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1620 -370 0 0 {name=l31 lab=DS4}
C {lab_pin.sym} 1620 -400 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MS5 l=30u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1820 -370 0 0 {name=l35 lab=DS5}
C {lab_pin.sym} 1820 -400 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MS6 l=30u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 2020 -370 0 0 {name=l39 lab=DS6}
C {lab_pin.sym} 2020 -400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MC l=30u w=66u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 2180 -400 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 2220 -370 0 0 {name=l43 lab=DC}
C {lab_pin.sym} 2220 -400 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=SF l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l45 lab=DF}
C {lab_pin.sym} 180 -250 0 0 {name=l46 lab=EN_B}
C {lab_pin.sym} 220 -220 0 0 {name=l47 lab=IT}
C {lab_pin.sym} 220 -250 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=S1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l49 lab=D1}
C {lab_pin.sym} 380 -250 0 0 {name=l50 lab=TB0}
C {lab_pin.sym} 420 -220 0 0 {name=l51 lab=ITS}
C {lab_pin.sym} 420 -250 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=S2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l53 lab=D2}
C {lab_pin.sym} 580 -250 0 0 {name=l54 lab=TB1}
C {lab_pin.sym} 620 -220 0 0 {name=l55 lab=ITS}
C {lab_pin.sym} 620 -250 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=SS0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l57 lab=DS0}
C {lab_pin.sym} 780 -250 0 0 {name=l58 lab=TS0}
C {lab_pin.sym} 820 -220 0 0 {name=l59 lab=ITS}
C {lab_pin.sym} 820 -250 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=SS1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l61 lab=DS1}
C {lab_pin.sym} 980 -250 0 0 {name=l62 lab=TS1}
C {lab_pin.sym} 1020 -220 0 0 {name=l63 lab=ITS}
C {lab_pin.sym} 1020 -250 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=SS2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l65 lab=DS2}
C {lab_pin.sym} 1180 -250 0 0 {name=l66 lab=TS2}
C {lab_pin.sym} 1220 -220 0 0 {name=l67 lab=ITS}
C {lab_pin.sym} 1220 -250 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=SS3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 0 {name=l69 lab=DS3}
C {lab_pin.sym} 1380 -250 0 0 {name=l70 lab=TS3}
C {lab_pin.sym} 1420 -220 0 0 {name=l71 lab=ITS}
C {lab_pin.sym} 1420 -250 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=SS4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l73 lab=DS4}
C {lab_pin.sym} 1580 -250 0 0 {name=l74 lab=TS4}
C {lab_pin.sym} 1620 -220 0 0 {name=l75 lab=ITS}
C {lab_pin.sym} 1620 -250 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=SS5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 0 {name=l77 lab=DS5}
C {lab_pin.sym} 1780 -250 0 0 {name=l78 lab=TS5}
C {lab_pin.sym} 1820 -220 0 0 {name=l79 lab=ITS}
C {lab_pin.sym} 1820 -250 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=SS6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l81 lab=DS6}
C {lab_pin.sym} 1980 -250 0 0 {name=l82 lab=TS6}
C {lab_pin.sym} 2020 -220 0 0 {name=l83 lab=ITS}
C {lab_pin.sym} 2020 -250 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=SC l=1u w=22u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 0 {name=l85 lab=DC}
C {lab_pin.sym} 2180 -250 0 0 {name=l86 lab=EN_B}
C {lab_pin.sym} 2220 -220 0 0 {name=l87 lab=ICAS}
C {lab_pin.sym} 2220 -250 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l90 lab=TRIM0}
C {lab_pin.sym} 420 -70 0 0 {name=l91 lab=TB0}
C {lab_pin.sym} 420 -100 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l93 lab=TB0}
C {lab_pin.sym} 380 20 0 0 {name=l94 lab=TRIM0}
C {lab_pin.sym} 420 50 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 420 20 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l98 lab=TRIM1}
C {lab_pin.sym} 620 -70 0 0 {name=l99 lab=TB1}
C {lab_pin.sym} 620 -100 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 0 {name=l101 lab=TB1}
C {lab_pin.sym} 580 20 0 0 {name=l102 lab=TRIM1}
C {lab_pin.sym} 620 50 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 20 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 20 0 0 {name=MP0A l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 780 20 0 0 {name=l106 lab=TRIM4}
C {lab_pin.sym} 820 50 0 0 {name=l107 lab=P0A}
C {lab_pin.sym} 820 20 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MP0B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l109 lab=P0A}
C {lab_pin.sym} 780 120 0 0 {name=l110 lab=TRIM3}
C {lab_pin.sym} 820 150 0 0 {name=l111 lab=P0B}
C {lab_pin.sym} 820 120 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MP0C l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l113 lab=P0B}
C {lab_pin.sym} 780 220 0 0 {name=l114 lab=TRIM2}
C {lab_pin.sym} 820 250 0 0 {name=l115 lab=TS0}
C {lab_pin.sym} 820 220 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 0 {name=MN0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l117 lab=TS0}
C {lab_pin.sym} 780 380 0 0 {name=l118 lab=TRIM4}
C {lab_pin.sym} 820 410 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 820 380 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MN0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l121 lab=TS0}
C {lab_pin.sym} 780 480 0 0 {name=l122 lab=TRIM3}
C {lab_pin.sym} 820 510 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 580 0 0 {name=MN0C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 0 {name=l125 lab=TS0}
C {lab_pin.sym} 780 580 0 0 {name=l126 lab=TRIM2}
C {lab_pin.sym} 820 610 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 820 580 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 20 0 0 {name=MP1A l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 980 20 0 0 {name=l130 lab=TRIM4}
C {lab_pin.sym} 1020 50 0 0 {name=l131 lab=P1A}
C {lab_pin.sym} 1020 20 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MP1B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l133 lab=P1A}
C {lab_pin.sym} 980 120 0 0 {name=l134 lab=TRIM3}
C {lab_pin.sym} 1020 150 0 0 {name=l135 lab=TS1}
C {lab_pin.sym} 1020 120 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=MN1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l137 lab=TS1}
C {lab_pin.sym} 980 380 0 0 {name=l138 lab=TRIM4}
C {lab_pin.sym} 1020 410 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1020 380 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l141 lab=TS1}
C {lab_pin.sym} 980 480 0 0 {name=l142 lab=TRIM3}
C {lab_pin.sym} 1020 510 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1020 480 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 20 0 0 {name=MP2A l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1180 20 0 0 {name=l146 lab=TRIM4}
C {lab_pin.sym} 1220 50 0 0 {name=l147 lab=P2A}
C {lab_pin.sym} 1220 20 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MP2B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l149 lab=P2A}
C {lab_pin.sym} 1180 120 0 0 {name=l150 lab=TRIM3}
C {lab_pin.sym} 1220 150 0 0 {name=l151 lab=TS2}
C {lab_pin.sym} 1220 120 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MP2C l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l153 lab=P2A}
C {lab_pin.sym} 1180 220 0 0 {name=l154 lab=TRIM2}
C {lab_pin.sym} 1220 250 0 0 {name=l155 lab=TS2}
C {lab_pin.sym} 1220 220 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=MN2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=l157 lab=TS2}
C {lab_pin.sym} 1180 380 0 0 {name=l158 lab=TRIM4}
C {lab_pin.sym} 1220 410 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 380 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l161 lab=TS2}
C {lab_pin.sym} 1180 480 0 0 {name=l162 lab=TRIM3}
C {lab_pin.sym} 1220 510 0 0 {name=l163 lab=N2B}
C {lab_pin.sym} 1220 480 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 580 0 0 {name=MN2C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l165 lab=N2B}
C {lab_pin.sym} 1180 580 0 0 {name=l166 lab=TRIM2}
C {lab_pin.sym} 1220 610 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1220 580 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 20 0 0 {name=MP3A l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 1380 20 0 0 {name=l170 lab=TRIM4}
C {lab_pin.sym} 1420 50 0 0 {name=l171 lab=TS3}
C {lab_pin.sym} 1420 20 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MN3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l173 lab=TS3}
C {lab_pin.sym} 1380 380 0 0 {name=l174 lab=TRIM4}
C {lab_pin.sym} 1420 410 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1420 380 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 20 0 0 {name=MP4A l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -10 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1580 20 0 0 {name=l178 lab=TRIM4}
C {lab_pin.sym} 1620 50 0 0 {name=l179 lab=TS4}
C {lab_pin.sym} 1620 20 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 0 {name=MP4B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 1580 120 0 0 {name=l182 lab=TRIM3}
C {lab_pin.sym} 1620 150 0 0 {name=l183 lab=P4B}
C {lab_pin.sym} 1620 120 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=MP4C l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l185 lab=P4B}
C {lab_pin.sym} 1580 220 0 0 {name=l186 lab=TRIM2}
C {lab_pin.sym} 1620 250 0 0 {name=l187 lab=TS4}
C {lab_pin.sym} 1620 220 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 380 0 0 {name=MN4A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 350 0 0 {name=l189 lab=TS4}
C {lab_pin.sym} 1580 380 0 0 {name=l190 lab=TRIM4}
C {lab_pin.sym} 1620 410 0 0 {name=l191 lab=N4A}
C {lab_pin.sym} 1620 380 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MN4B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l193 lab=N4A}
C {lab_pin.sym} 1580 480 0 0 {name=l194 lab=TRIM3}
C {lab_pin.sym} 1620 510 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1620 480 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 580 0 0 {name=MN4C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l197 lab=N4A}
C {lab_pin.sym} 1580 580 0 0 {name=l198 lab=TRIM2}
C {lab_pin.sym} 1620 610 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1620 580 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 20 0 0 {name=MP5A l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -10 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1780 20 0 0 {name=l202 lab=TRIM4}
C {lab_pin.sym} 1820 50 0 0 {name=l203 lab=TS5}
C {lab_pin.sym} 1820 20 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 120 0 0 {name=MP5B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1780 120 0 0 {name=l206 lab=TRIM3}
C {lab_pin.sym} 1820 150 0 0 {name=l207 lab=TS5}
C {lab_pin.sym} 1820 120 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 380 0 0 {name=MN5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 350 0 0 {name=l209 lab=TS5}
C {lab_pin.sym} 1780 380 0 0 {name=l210 lab=TRIM4}
C {lab_pin.sym} 1820 410 0 0 {name=l211 lab=N5A}
C {lab_pin.sym} 1820 380 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MN5B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l213 lab=N5A}
C {lab_pin.sym} 1780 480 0 0 {name=l214 lab=TRIM3}
C {lab_pin.sym} 1820 510 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1820 480 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 20 0 0 {name=MP6A l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -10 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1980 20 0 0 {name=l218 lab=TRIM4}
C {lab_pin.sym} 2020 50 0 0 {name=l219 lab=TS6}
C {lab_pin.sym} 2020 20 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=MP6B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 1980 120 0 0 {name=l222 lab=TRIM3}
C {lab_pin.sym} 2020 150 0 0 {name=l223 lab=TS6}
C {lab_pin.sym} 2020 120 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 220 0 0 {name=MP6C l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 1980 220 0 0 {name=l226 lab=TRIM2}
C {lab_pin.sym} 2020 250 0 0 {name=l227 lab=TS6}
C {lab_pin.sym} 2020 220 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 380 0 0 {name=MN6A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=l229 lab=TS6}
C {lab_pin.sym} 1980 380 0 0 {name=l230 lab=TRIM4}
C {lab_pin.sym} 2020 410 0 0 {name=l231 lab=N6A}
C {lab_pin.sym} 2020 380 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MN6B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l233 lab=N6A}
C {lab_pin.sym} 1980 480 0 0 {name=l234 lab=TRIM3}
C {lab_pin.sym} 2020 510 0 0 {name=l235 lab=N6B}
C {lab_pin.sym} 2020 480 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 580 0 0 {name=MN6C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l237 lab=N6B}
C {lab_pin.sym} 1980 580 0 0 {name=l238 lab=TRIM2}
C {lab_pin.sym} 2020 610 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 2020 580 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -470 0 0 {name=MHU l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -500 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 2430 -470 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 2470 -440 0 0 {name=l243 lab=HU}
C {lab_pin.sym} 2470 -470 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -320 0 0 {name=MHS l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -350 0 0 {name=l245 lab=HOLD_B}
C {lab_pin.sym} 2430 -320 0 0 {name=l246 lab=VCAS}
C {lab_pin.sym} 2470 -290 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2470 -320 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -170 0 0 {name=MHD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -200 0 0 {name=l249 lab=IT}
C {lab_pin.sym} 2430 -170 0 0 {name=l250 lab=HOLD_B}
C {lab_pin.sym} 2470 -140 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 2470 -170 0 0 {name=l252 lab=VSS}
C {iopin.sym} -100 -200 0 0 {name=p11 lab=VCAS}
C {iopin.sym} -100 -170 0 0 {name=p12 lab=CAS_DIODE}
C {ipin.sym} -100 -140 0 0 {name=p13 lab=EN}
C {ipin.sym} -100 -110 0 0 {name=p14 lab=EN_B}
T {trim groups' output switch, cut in power-down with sf and sc (gates at en_b)} 250 -730 0 0 0.2 0.2 {}
T {hold pull-up cut in power-down} 2750 -500 0 0 0.2 0.2 {}
T {hold off in power-down} 2750 -350 0 0 0.2 0.2 {}
T {cascode gate diode switch, opens in power-down so that vcas keeps its charge. about 20 mV at 2 uA} 2750 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=SIT l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l253 lab=ITS}
C {lab_pin.sym} 180 -700 0 0 {name=l254 lab=EN_B}
C {lab_pin.sym} 220 -670 0 0 {name=l255 lab=IT}
C {lab_pin.sym} 220 -700 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -470 0 0 {name=MHE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -500 0 0 {name=l257 lab=HU}
C {lab_pin.sym} 2680 -470 0 0 {name=l258 lab=EN_B}
C {lab_pin.sym} 2720 -440 0 0 {name=l259 lab=HOLD_B}
C {lab_pin.sym} 2720 -470 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -320 0 0 {name=MHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -350 0 0 {name=l261 lab=HOLD_B}
C {lab_pin.sym} 2680 -320 0 0 {name=l262 lab=EN_B}
C {lab_pin.sym} 2720 -290 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 2720 -320 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -170 0 0 {name=SCD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -200 0 0 {name=l265 lab=VCAS}
C {lab_pin.sym} 2680 -170 0 0 {name=l266 lab=EN}
C {lab_pin.sym} 2720 -140 0 0 {name=l267 lab=CAS_DIODE}
C {lab_pin.sym} 2720 -170 0 0 {name=l268 lab=VSS}
T {vcas boost, about 5 uA: vcas carries about 26 pF, which i_cas takes 8 us to charge in the electrode range} 2400 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -960 0 0 {name=MCB l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -990 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 2380 -960 0 0 {name=l270 lab=VBP}
C {lab_pin.sym} 2420 -930 0 0 {name=l271 lab=CB}
C {lab_pin.sym} 2420 -960 0 0 {name=l272 lab=VDD}
T {on while the sense finds vcas low, so the boost ends by itself} 2600 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -960 0 0 {name=SCB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -990 0 0 {name=l273 lab=CB}
C {lab_pin.sym} 2580 -960 0 0 {name=l274 lab=VB}
C {lab_pin.sym} 2620 -930 0 0 {name=l275 lab=CB2}
C {lab_pin.sym} 2620 -960 0 0 {name=l276 lab=VSS}
T {boost sense, a sixth of the cascode gate diode against one trim unit: the boost runs until the diode carries about 0.55 uA, below vcas's value in either range} 3000 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -960 0 0 {name=MVS l=5.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -990 0 0 {name=l277 lab=VB}
C {lab_pin.sym} 2980 -960 0 0 {name=l278 lab=VCAS}
C {lab_pin.sym} 3020 -930 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 3020 -960 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -960 0 0 {name=MVU l=30u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -990 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 3180 -960 0 0 {name=l282 lab=VBP}
C {lab_pin.sym} 3220 -930 0 0 {name=l283 lab=VBS}
C {lab_pin.sym} 3220 -960 0 0 {name=l284 lab=VDD}
T {boost off in power-down} 3400 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -960 0 0 {name=SVE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -990 0 0 {name=l285 lab=CB2}
C {lab_pin.sym} 3380 -960 0 0 {name=l286 lab=EN}
C {lab_pin.sym} 3420 -930 0 0 {name=l287 lab=VCAS}
C {lab_pin.sym} 3420 -960 0 0 {name=l288 lab=VSS}
T {sense branch cut in power-down} 3600 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -960 0 0 {name=SVU l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -990 0 0 {name=l289 lab=VBS}
C {lab_pin.sym} 3580 -960 0 0 {name=l290 lab=EN_B}
C {lab_pin.sym} 3620 -930 0 0 {name=l291 lab=VB}
C {lab_pin.sym} 3620 -960 0 0 {name=l292 lab=VDD}
