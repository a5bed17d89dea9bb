v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 10 uA from vbp, l 5 um against the 30 um diode} 50 -170 0 0 0.2 0.2 {}
T {switch replica: 1.5x the switch at 1.5x a segment's current,
so vh sits one switch v_gs above x} 50 -30 0 0 0.2 0.2 {}
T {x = 0.4 V, a fixed multiple of vref through the r_set ratio,
which keeps every on switch saturated above it and the cascodes clear of 0.3 V} 50 110 0 0 0.2 0.2 {}
T {vh decoupling, 9.6 pF: the rising gates of a full-scale step draw about 0.12 pC,
which leaves a dip of about 12 mV} 350 -30 0 0 0.2 0.2 {}
T {x bypass, 2.4 pF: rx would otherwise set vh's impedance at the edges,
and vh then recovered with a time constant of about 130 ns} 350 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP
l=5u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 0 1 {name=p1 lab=VHS}
C {devices/lab_pin.sym} -20 -140 0 0 {name=p2 lab=VBP}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p3 lab=VDD}
C {devices/lab_pin.sym} 20 -140 0 1 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p5 lab=VH}
C {devices/lab_pin.sym} -20 0 0 0 {name=p6 lab=VH}
C {devices/lab_pin.sym} 20 30 0 1 {name=p7 lab=XF}
C {devices/lab_pin.sym} 20 0 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=RX w=1e-6 l=162e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 110 0 0 {name=p9 lab=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CH model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p11 lab=VH}
C {devices/lab_pin.sym} 300 30 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 140 0 0 {name=CX model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 110 0 0 {name=p17 lab=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=p18 lab=VSS}
C {devices/ipin.sym} -250 -120 0 0 {name=p13 lab=VBP}
C {devices/opin.sym} -250 -90 0 0 {name=p14 lab=VH}
C {devices/iopin.sym} -250 -60 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} -250 -30 0 0 {name=p16 lab=VSS}
C {devices/ipin.sym} -250 0 0 0 {name=p19 lab=EN_B}
T {vh switch, cut in power-down, 0.5 um long: at 0.13 um it leaked 25 nA at ff and 85 C} 50 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=SWH l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VHS}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=EN_B}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=VH}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {foot replica, 1.5x the switch cell's foot, always on} 550 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MRF l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=XF}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=X}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
