v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail 4 uA, w/l 5 against the vbp diode} 250 -420 0 0 0.2 0.2 {}
T {input pair, weak inversion, 32 um2 each: its flicker noise led the output noise below 10 Hz} 100 -300 0 0 0.2 0.2 {}
T {mirror load, low vgs keeps the pair saturated, 32 um2 each for flicker noise} 100 -50 0 0 0.2 0.2 {}
T {4x load w/l at 4x current, no systematic offset} 600 -60 0 0 0.2 0.2 {}
T {8 uA load, vsd sat under 0.15 V} 600 -430 0 0 0.2 0.2 {}
T {nulling 7.9k, above 1/gm6, zero into the lhp} 480 -260 0 0 0.2 0.2 {}
T {miller, 0.6 pF for 7 MHz crossover} 730 -260 0 0 0.2 0.2 {}
C {iopin.sym} -100 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -440 0 0 {name=p3 lab=INP}
C {ipin.sym} -100 -410 0 0 {name=p4 lab=INN}
C {opin.sym} -100 -380 0 0 {name=p5 lab=OUT}
C {ipin.sym} -100 -350 0 0 {name=p6 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M5 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -370 0 0 {name=l3 lab=T5}
C {lab_pin.sym} 220 -400 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=M1 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 80 -250 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 120 -220 0 0 {name=l7 lab=N1}
C {lab_pin.sym} 120 -250 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=M2 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 280 -250 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 320 -220 0 0 {name=l11 lab=X}
C {lab_pin.sym} 320 -250 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M3 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l13 lab=N1}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 120 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l17 lab=X}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=N1}
C {lab_pin.sym} 320 -70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -100 0 0 {name=M6 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -130 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 530 -100 0 0 {name=l22 lab=X}
C {lab_pin.sym} 570 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 570 -100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -400 0 0 {name=M7 l=2u w=19u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -430 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 530 -400 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 570 -370 0 0 {name=l27 lab=T7}
C {lab_pin.sym} 570 -400 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/rppd.sym} 450 -250 0 0 {name=RZ w=0.5e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -280 0 0 {name=l29 lab=X}
C {lab_pin.sym} 450 -220 0 0 {name=l30 lab=Z}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=l31 lab=Z}
C {lab_pin.sym} 700 -220 0 0 {name=l32 lab=OUT}
C {ipin.sym} -100 -320 0 0 {name=p7 lab=EN_B}
T {tail switch, cut in power-down, a few mV at 4 uA. 0.5 um long, since a 0.13 um switch leaked 11 nA at ff and 85 C} 250 -630 0 0 0.2 0.2 {}
T {second stage switch, about 10 mV at 8 uA, 0.5 um long against leakage} 600 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=SW5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l33 lab=T5}
C {lab_pin.sym} 180 -600 0 0 {name=l34 lab=EN_B}
C {lab_pin.sym} 220 -570 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 220 -600 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -600 0 0 {name=SW7 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -630 0 0 {name=l37 lab=T7}
C {lab_pin.sym} 530 -600 0 0 {name=l38 lab=EN_B}
C {lab_pin.sym} 570 -570 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 570 -600 0 0 {name=l40 lab=VDD}
