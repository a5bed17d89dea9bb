v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {89 trim units, same density as the mirror} 250 -430 0 0 0.2 0.2 {}
T {follower, weak inversion keeps gate low} 250 -260 0 0 0.2 0.2 {}
T {r_set 31.2k, 8 uA at 0.25 V} 250 -100 0 0 0.2 0.2 {}
T {start-up pull-up, 0.1 to 0.2 uA} 600 -430 0 0 0.2 0.2 {}
T {sense, pulls st low once gate is up} 600 -260 0 0 0.2 0.2 {}
T {kick, reverse biased once started} 850 -430 0 0 0.2 0.2 {}
T {the kick lifts gate while the loop carries no current, because the op-amp takes its bias from vbp and cannot start by itself.} 550 -120 0 0 0.2 0.2 {}
C {iopin.sym} -100 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -440 0 0 {name=p3 lab=GATE}
C {opin.sym} -100 -410 0 0 {name=p4 lab=FB}
C {opin.sym} -100 -380 0 0 {name=p5 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MD l=30u w=267u ng=89 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -370 0 0 {name=l3 lab=DD}
C {lab_pin.sym} 220 -400 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MF l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l5 lab=DF}
C {lab_pin.sym} 180 -250 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 220 -220 0 0 {name=l7 lab=FB}
C {lab_pin.sym} 220 -250 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RSET w=1e-6 l=121e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l9 lab=FB}
C {lab_pin.sym} 200 -70 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -400 0 0 {name=MSU l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -430 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 530 -400 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 570 -370 0 0 {name=l13 lab=SU}
C {lab_pin.sym} 570 -400 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -250 0 0 {name=MSS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -280 0 0 {name=l15 lab=ST}
C {lab_pin.sym} 530 -250 0 0 {name=l16 lab=GATE}
C {lab_pin.sym} 570 -220 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 570 -250 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MSK l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l20 lab=ST}
C {lab_pin.sym} 820 -370 0 0 {name=l21 lab=GATE}
C {lab_pin.sym} 820 -400 0 0 {name=l22 lab=VSS}
C {ipin.sym} -100 -350 0 0 {name=p6 lab=EN_B}
T {diode switch, opens in power-down so that vbp keeps its charge on the mirror gates} 250 -630 0 0 0.2 0.2 {}
T {start-up pull-up cut in power-down} 600 -630 0 0 0.2 0.2 {}
T {gate pull-down in power-down, so the follower is off} 1100 -280 0 0 0.2 0.2 {}
T {st pull-down in power-down, keeps the kick off} 1100 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MDS l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l23 lab=DD}
C {lab_pin.sym} 180 -600 0 0 {name=l24 lab=EN_B}
C {lab_pin.sym} 220 -570 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 220 -600 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -250 0 0 {name=MGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -280 0 0 {name=l27 lab=GATE}
C {lab_pin.sym} 1030 -250 0 0 {name=l28 lab=EN_B}
C {lab_pin.sym} 1070 -220 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1070 -250 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -600 0 0 {name=MSE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -630 0 0 {name=l31 lab=SU}
C {lab_pin.sym} 530 -600 0 0 {name=l32 lab=EN_B}
C {lab_pin.sym} 570 -570 0 0 {name=l33 lab=ST}
C {lab_pin.sym} 570 -600 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -400 0 0 {name=MSD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -430 0 0 {name=l35 lab=ST}
C {lab_pin.sym} 1030 -400 0 0 {name=l36 lab=EN_B}
C {lab_pin.sym} 1070 -370 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1070 -400 0 0 {name=l38 lab=VSS}
T {follower drain switch, cut in power-down: the off follower alone leaked 250 nA at ff and 85 C} 250 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MFS l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 0 {name=l39 lab=DD}
C {lab_pin.sym} 180 -800 0 0 {name=l40 lab=EN_B}
C {lab_pin.sym} 220 -770 0 0 {name=l41 lab=DF}
C {lab_pin.sym} 220 -800 0 0 {name=l42 lab=VDD}
C {ipin.sym} -100 -320 0 0 {name=p7 lab=EN}
T {nmos halves of both switches: at ss, 1.08 V and -20 C vbp sits near 0.5 V, where a pmos switch with its gate at ground hardly conducts} 500 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -600 0 0 {name=MDSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -630 0 0 {name=l43 lab=DD}
C {lab_pin.sym} 430 -600 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 470 -570 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 470 -600 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -800 0 0 {name=MFSN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -830 0 0 {name=l47 lab=DD}
C {lab_pin.sym} 430 -800 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 470 -770 0 0 {name=l49 lab=DF}
C {lab_pin.sym} 470 -800 0 0 {name=l50 lab=VSS}
T {vbp sense, w/l 2.4 against the diode's 8.9, about 2 uA at vbp's value} 0 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1110 0 0 {name=MPS l=10u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1140 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -20 -1110 0 0 {name=l52 lab=VBP}
C {lab_pin.sym} 20 -1080 0 0 {name=l53 lab=PS}
C {lab_pin.sym} 20 -1110 0 0 {name=l54 lab=VDD}
T {long sink: ps stays low, and the pull-down on, until the sense carries more than it, 0.1 V above vbp's value at tt and ss (85 C)} 200 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1110 0 0 {name=MPK l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1140 0 0 {name=l55 lab=PS}
C {lab_pin.sym} 180 -1110 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 220 -1080 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 220 -1110 0 0 {name=l58 lab=VSS}
T {holds ps high in power-down, so the pull-down stays off} 400 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1110 0 0 {name=MPU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1140 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 380 -1110 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 420 -1080 0 0 {name=l61 lab=PS}
C {lab_pin.sym} 420 -1110 0 0 {name=l62 lab=VDD}
T {inverter, minimum size, switches once a wake} 600 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1110 0 0 {name=MQP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1140 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 580 -1110 0 0 {name=l64 lab=PS}
C {lab_pin.sym} 620 -1080 0 0 {name=l65 lab=PQ}
C {lab_pin.sym} 620 -1110 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1110 0 0 {name=MQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1140 0 0 {name=l67 lab=PQ}
C {lab_pin.sym} 780 -1110 0 0 {name=l68 lab=PS}
C {lab_pin.sym} 820 -1080 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 820 -1110 0 0 {name=l70 lab=VSS}
T {pull-down, about 20 uA: vbp back in 0.5 to 1 us} 1000 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1110 0 0 {name=MPD l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1140 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 980 -1110 0 0 {name=l72 lab=PQ}
C {lab_pin.sym} 1020 -1080 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1020 -1110 0 0 {name=l74 lab=VSS}
T {vbp carries about 90 pF of mirror gates, which i_ref alone takes several us to bring down from vdd after a long power-down or a supply ramp. the pull-down ends by itself once the sense carries more than the sink.} 0 -1250 0 0 0.2 0.2 {}
