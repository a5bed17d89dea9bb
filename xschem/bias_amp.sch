v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail 0.5 uA, w/l 0.55 against the vbp diode. more gm would bring the crossover
up to the stack drain pole, which the trim switches load with about 1 pF} 250 -420 0 0 0.2 0.2 {}
T {input pair, weak inversion, bulk on tail for headroom at ss 1.08 V} 100 -300 0 0 0.2 0.2 {}
T {mirror load, w/l 8 in weak inversion, so its gate sits near vbn of the electrode range,
where vbn falls to 45 mV at ff 85 C. the sense resistor carries the pair's systematic offset,
a current that is 8 times the share of the stack's current in the electrode range. with w/l 1 the
offset followed vbn's fall and put the electrode full scale 1 to 9 % over its eighth} 100 -50 0 0 0.2 0.2 {}
T {set point and return biases, 1 uA each} 600 -430 0 0 0.2 0.2 {}
T {set point: a long diode near its zero-tc bias, 0.39 to 0.49 V over the corners,
so the stack cascode keeps at least 80 mV above v_dssat and the pair its tail at ss 1.08 V} 600 -170 0 0 0.2 0.2 {}
T {sense resistor 50k. the amplifier reads the error current across it and the return
diode, about 100k in all, and the stack's drain sees the same resistance to a fixed
level, so its pole (about 1 pF) stays near 3 times the crossover} 1000 -320 0 0 0.2 0.2 {}
T {return diode, a copy of the set point. it takes all of i_t through the sense resistor
while vbn is low after the hold and then rises to 0.7 V, so the pair's reference comes from
its own copy, which keeps the tail working and the amplifier pulling vbn up} 850 -30 0 0 0.2 0.2 {}
C {iopin.sym} -100 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -440 0 0 {name=p3 lab=VBP}
C {iopin.sym} -100 -410 0 0 {name=p4 lab=STACK_DRAIN}
C {opin.sym} -100 -380 0 0 {name=p5 lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MT l=4u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -370 0 0 {name=l3 lab=TT}
C {lab_pin.sym} 220 -400 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 80 -250 0 0 {name=l6 lab=STACK_DRAIN}
C {lab_pin.sym} 120 -220 0 0 {name=l7 lab=N1}
C {lab_pin.sym} 120 -250 0 0 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 280 -250 0 0 {name=l10 lab=SET}
C {lab_pin.sym} 320 -220 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 320 -250 0 0 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M3 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l13 lab=N1}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 120 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=N1}
C {lab_pin.sym} 320 -70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -400 0 0 {name=MS l=4u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -430 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 630 -400 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 670 -370 0 0 {name=l23 lab=SS}
C {lab_pin.sym} 670 -400 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -100 0 0 {name=MR l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -130 0 0 {name=l25 lab=SET}
C {lab_pin.sym} 630 -100 0 0 {name=l26 lab=SET}
C {lab_pin.sym} 670 -70 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 670 -100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 1050 -250 0 0 {name=RS w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -280 0 0 {name=l29 lab=STACK_DRAIN}
C {lab_pin.sym} 1050 -220 0 0 {name=l30 lab=SPLIT}
C {sg13g2_pr/rppd.sym} 1250 -250 0 0 {name=RX w=0.5e-6 l=291e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -280 0 0 {name=l60 lab=SPLIT}
C {lab_pin.sym} 1250 -220 0 0 {name=l61 lab=RETURN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -250 0 0 {name=MRB l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -280 0 0 {name=l62 lab=SPLIT}
C {lab_pin.sym} 1430 -250 0 0 {name=l63 lab=RANGE_B}
C {lab_pin.sym} 1470 -220 0 0 {name=l64 lab=RETURN}
C {lab_pin.sym} 1470 -250 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -300 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -330 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1630 -300 0 0 {name=l67 lab=RANGE}
C {lab_pin.sym} 1670 -270 0 0 {name=l68 lab=RANGE_B}
C {lab_pin.sym} 1670 -300 0 0 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -200 0 0 {name=MRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -230 0 0 {name=l70 lab=RANGE_B}
C {lab_pin.sym} 1630 -200 0 0 {name=l71 lab=RANGE}
C {lab_pin.sym} 1670 -170 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1670 -200 0 0 {name=l73 lab=VSS}
C {ipin.sym} -100 -290 0 0 {name=p8 lab=RANGE}
T {range extension 150k, 3 times the sense resistor. the pair's offset and the set and return
diodes' mismatch drive a current through the sense path, which steals a share of the stack's
current. with RANGE high the stack carries an eighth of i_t, so the path is made 4 times longer
and that share is only twice the led range's: the ratio of the two full scales spread 1.7 % (sigma)
over 10 samples at tt with no extension and 0.56 % with it. 8 times (350k) gave 0.34 % but
lowered the electrode loop's phase margin to 54 deg at slow, through the stack drain's pole}
T {bypass in the led range, 10u/0.13u: about 0.3k, under 1 % of the sense path} 1400 -120 0 0 0.2 0.2 {}
T {range inverter, static} 1600 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -400 0 0 {name=MQ l=4u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -430 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 830 -400 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 870 -370 0 0 {name=l33 lab=QS}
C {lab_pin.sym} 870 -400 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -100 0 0 {name=MQR l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -130 0 0 {name=l35 lab=RETURN}
C {lab_pin.sym} 830 -100 0 0 {name=l36 lab=RETURN}
C {lab_pin.sym} 870 -70 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 870 -100 0 0 {name=l38 lab=VSS}
C {ipin.sym} -100 -320 0 0 {name=p7 lab=EN_B}
T {bias switches, cut in power-down, 1 um long against leakage} 250 -630 0 0 0.2 0.2 {}
T {output switch: vbn keeps its charge in power-down, and the gate below both ends leaks least} 500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=SWT l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l39 lab=TT}
C {lab_pin.sym} 180 -600 0 0 {name=l40 lab=EN_B}
C {lab_pin.sym} 220 -570 0 0 {name=l41 lab=TAIL}
C {lab_pin.sym} 220 -600 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -600 0 0 {name=SWS l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -630 0 0 {name=l43 lab=SS}
C {lab_pin.sym} 630 -600 0 0 {name=l44 lab=EN_B}
C {lab_pin.sym} 670 -570 0 0 {name=l45 lab=SET}
C {lab_pin.sym} 670 -600 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -600 0 0 {name=SWQ l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -630 0 0 {name=l47 lab=QS}
C {lab_pin.sym} 830 -600 0 0 {name=l48 lab=EN_B}
C {lab_pin.sym} 870 -570 0 0 {name=l49 lab=RETURN}
C {lab_pin.sym} 870 -600 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=SWO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} 430 -100 0 0 {name=l52 lab=LATE}
C {lab_pin.sym} 470 -70 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 470 -100 0 0 {name=l54 lab=VSS}
T {late: the output switch closes about 1 us after EN rises, once the group drains and vcas are back. the stack's drain runs high while vcas is low, and the amplifier then drove vbn past its value (8.7 % peak after 20 us of power-down at tt)} 1350 -460 0 0 0.2 0.2 {}
T {0.1 to 0.2 uA pull-up, as the hold's} 1350 -430 0 0 0.2 0.2 {}
T {opens the output switch at once in power-down} 1350 -280 0 0 0.2 0.2 {}
T {0.2 pF gate capacitor that sets the delay} 1350 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MLU l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1280 -400 0 0 {name=l56 lab=EN_B}
C {lab_pin.sym} 1320 -370 0 0 {name=l57 lab=LATE}
C {lab_pin.sym} 1320 -400 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=MLD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l59 lab=LATE}
C {lab_pin.sym} 1280 -250 0 0 {name=l60 lab=EN_B}
C {lab_pin.sym} 1320 -220 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1320 -250 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MLC l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 -100 0 0 {name=l64 lab=LATE}
C {lab_pin.sym} 1320 -70 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1320 -100 0 0 {name=l66 lab=VSS}
T {second tail and load, switched in with RANGE high. when IDUMP sits at 0.6 V, below IOUT, the group drains
sit about 20 mV lower on the dump side (the switches' dibl), so a large step kicks vbn by about 0.15 mV
through the array's drain wires. at ff and 85 C vbn is 45 mV and the load runs in triode, and the loop
took about 1 us to take the kick out. twice the gm halves that and leaves 60 deg at slow} 2000 -720 0 0 0.2 0.2 {}
T {tail copy, cut in power-down and in the led range. 0.5 um long against leakage into the tail} 2000 -480 0 0 0.2 0.2 {}
T {load copy at the density of m3 and m4, so n1 stays near vbn and the offset with it. its gates hang
on its own diode, so in the led range n1 sees only the switch} 2000 -230 0 0 0.2 0.2 {}
T {range switches, 2u/0.13u: under 1 mV at 0.25 uA} 2500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=MTE l=4u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 2080 -400 0 0 {name=l201 lab=VBP}
C {lab_pin.sym} 2120 -370 0 0 {name=l202 lab=TE}
C {lab_pin.sym} 2120 -400 0 0 {name=l203 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=SWTE l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 0 {name=l204 lab=TE}
C {lab_pin.sym} 2280 -400 0 0 {name=l205 lab=EN_B}
C {lab_pin.sym} 2320 -370 0 0 {name=l206 lab=TR}
C {lab_pin.sym} 2320 -400 0 0 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=SWTR l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 0 {name=l208 lab=TR}
C {lab_pin.sym} 2480 -400 0 0 {name=l209 lab=RANGE_B}
C {lab_pin.sym} 2520 -370 0 0 {name=l210 lab=TAIL}
C {lab_pin.sym} 2520 -400 0 0 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=M3E l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l212 lab=N1E}
C {lab_pin.sym} 2080 -100 0 0 {name=l213 lab=N1E}
C {lab_pin.sym} 2120 -70 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 2120 -100 0 0 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=M4E l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 0 {name=l216 lab=OUTE}
C {lab_pin.sym} 2280 -100 0 0 {name=l217 lab=N1E}
C {lab_pin.sym} 2320 -70 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 2320 -100 0 0 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -100 0 0 {name=SN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 0 {name=l220 lab=N1}
C {lab_pin.sym} 2480 -100 0 0 {name=l221 lab=RANGE}
C {lab_pin.sym} 2520 -70 0 0 {name=l222 lab=N1E}
C {lab_pin.sym} 2520 -100 0 0 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=SN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 0 {name=l224 lab=OUT}
C {lab_pin.sym} 2680 -100 0 0 {name=l225 lab=RANGE}
C {lab_pin.sym} 2720 -70 0 0 {name=l226 lab=OUTE}
C {lab_pin.sym} 2720 -100 0 0 {name=l227 lab=VSS}
