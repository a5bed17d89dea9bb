v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dump cascode, gate on en (vdd when operating, low in power-down), w/l 10: with IDUMP returned to VDD its source sits near 0.67 V
at full-scale dump current (tt), close to IOUT's level with the next stage's diode, so a group's
drain sees about the same switch v_ds on either side. with IDUMP at 0.6 V it drops about 0.1 V} 50 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=IDUMP}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=GATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=p3 lab=DUMP}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
C {devices/iopin.sym} -250 -120 0 0 {name=p5 lab=IDUMP}
C {devices/iopin.sym} -250 -90 0 0 {name=p6 lab=DUMP}
C {devices/iopin.sym} -250 -60 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -250 -30 0 0 {name=p8 lab=VSS}
C {devices/ipin.sym} -250 0 0 0 {name=p9 lab=GATE}
