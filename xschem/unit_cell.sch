v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode: ic 0.15, low v_dssat, l 4 um for gain} 110 -60 0 0 0.2 0.2 {}
T {bottom: ic 0.7, 37.5 um2 for 1.6% at ss -20 C} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MC
l=4u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB
l=7.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -80 0 1 {name=p1 lab=D}
C {devices/lab_pin.sym} -20 -50 0 0 {name=p2 lab=VCAS}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p3 lab=VSS}
C {devices/lab_pin.sym} 20 -20 0 1 {name=p4 lab=mid}
C {devices/lab_pin.sym} 20 70 0 1 {name=p5 lab=mid}
C {devices/lab_pin.sym} -20 100 0 0 {name=p6 lab=VBN}
C {devices/lab_pin.sym} 20 100 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=p8 lab=VSS}
C {devices/iopin.sym} -200 -120 0 0 {name=p9 lab=D}
C {devices/ipin.sym} -200 -90 0 0 {name=p10 lab=VBN}
C {devices/ipin.sym} -200 -60 0 0 {name=p11 lab=VCAS}
C {devices/iopin.sym} -200 -30 0 0 {name=p12 lab=VSS}
