v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter, minimum} -10 -120 0 0 0.2 0.2 {}
T {pull-up to vh, 2u for the crossing at 3/4 of vh} 290 -60 0 0 0.2 0.2 {}
T {weak long pull-down, late fall} 290 60 0 0 0.2 0.2 {}
T {pull-up to vh, as above} 490 -60 0 0 0.2 0.2 {}
T {weak long pull-down, late fall} 490 60 0 0 0.2 0.2 {}
T {to iout: gate at vh, saturated as a cascode at 6.4 uA,
l 0.3 um so d moves little with the side it steers to} 650 -60 0 0 0.2 0.2 {}
T {to dump: same as iout side} 850 60 0 0 0.2 0.2 {}
T {the late falls make each switch gate rise before the other falls,
so the gates cross above mid-rail and d is never left floating} 230 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=sel_inv}
C {devices/lab_pin.sym} -20 -60 0 0 {name=p2 lab=SEL}
C {devices/lab_pin.sym} 20 -90 0 1 {name=p3 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=p5 lab=sel_inv}
C {devices/lab_pin.sym} -20 60 0 0 {name=p6 lab=SEL}
C {devices/lab_pin.sym} 20 90 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p9 lab=gate_out}
C {devices/lab_pin.sym} 180 -60 0 0 {name=p10 lab=sel_inv}
C {devices/lab_pin.sym} 220 -90 0 1 {name=p11 lab=VH}
C {devices/lab_pin.sym} 220 -60 0 1 {name=p12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN2
l=0.8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=p13 lab=gate_out}
C {devices/lab_pin.sym} 180 60 0 0 {name=p14 lab=sel_inv}
C {devices/lab_pin.sym} 220 90 0 1 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 220 60 0 1 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p17 lab=gate_dump}
C {devices/lab_pin.sym} 380 -60 0 0 {name=p18 lab=SEL}
C {devices/lab_pin.sym} 420 -90 0 1 {name=p19 lab=VH}
C {devices/lab_pin.sym} 420 -60 0 1 {name=p20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN3
l=0.8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=p21 lab=gate_dump}
C {devices/lab_pin.sym} 380 60 0 0 {name=p22 lab=SEL}
C {devices/lab_pin.sym} 420 90 0 1 {name=p23 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MO
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p25 lab=IOUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=p26 lab=gate_out}
C {devices/lab_pin.sym} 620 30 0 1 {name=p27 lab=steer}
C {devices/lab_pin.sym} 620 0 0 1 {name=p28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MU
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p29 lab=IDUMP}
C {devices/lab_pin.sym} 780 0 0 0 {name=p30 lab=gate_dump}
C {devices/lab_pin.sym} 820 30 0 1 {name=p31 lab=steer}
C {devices/lab_pin.sym} 820 0 0 1 {name=p32 lab=VSS}
C {devices/ipin.sym} -250 -120 0 0 {name=p33 lab=SEL}
C {devices/iopin.sym} -250 -90 0 0 {name=p34 lab=D}
C {devices/iopin.sym} -250 -60 0 0 {name=p35 lab=IOUT}
C {devices/iopin.sym} -250 -30 0 0 {name=p36 lab=IDUMP}
C {devices/iopin.sym} -250 0 0 0 {name=p37 lab=VDD}
C {devices/ipin.sym} -250 60 0 0 {name=p39 lab=VH}
C {devices/iopin.sym} -250 30 0 0 {name=p38 lab=VSS}
C {devices/ipin.sym} -250 90 0 0 {name=p40 lab=EN_B}
T {gate pull-downs in power-down: the pull-ups to vh leave a gate near |vtp| once vh has fallen} 1050 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l1 lab=gate_out}
C {lab_pin.sym} 980 -100 0 0 {name=l2 lab=EN_B}
C {lab_pin.sym} 1020 -70 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l5 lab=gate_dump}
C {lab_pin.sym} 980 100 0 0 {name=l6 lab=EN_B}
C {lab_pin.sym} 1020 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l8 lab=VSS}
C {devices/ipin.sym} -250 120 0 0 {name=p41 lab=EN}
T {power-down foot on en, under both switches: with EN low the steering pair's source rises
about 90 mV above d, which takes each switch's subthreshold leakage down about tenfold.
l 0.13 um for the halo's high threshold, 2u for 6 to 14 mV at 6.4 uA} 770 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l9 lab=steer}
C {lab_pin.sym} 680 250 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 720 280 0 0 {name=l11 lab=D}
C {lab_pin.sym} 720 250 0 0 {name=l12 lab=VSS}
