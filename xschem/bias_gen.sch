v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stack cascode: 16 unit copies, 32 fingers of 5 um
drain held by bias_amp near the units' drains, so it stays saturated when hot} 110 -90 0 0 0.2 0.2 {}
T {stack bottom: 16 unit copies, 16 fingers of 5 um
no cap on vbn, it would slow the kick's decay} 110 90 0 0 0.2 0.2 {}
T {cascode gate diode: w/l 0.55, ic 4.5 at 2 uA, 23x the cascode's current density.
sized for the moderate inversion where the units run. the square-law quarter
(w/l 3.1) leaves the unit bottom about 25 mV of v_ds at ss -20 C. this size puts
it at 137 mV, 31 mV over v_dssat (23 mV at trim code 31), and the cascode keeps
145 mV with iout at 0.3 V. its drain leaves on its own port, so a switch outside
can open the diode in power-down and vcas keeps its charge} 310 -130 0 0 0.2 0.2 {}
T {vcas decoupling, 2.4 pF} 390 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MC
l=4u
w=160u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB
l=7.5u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -20 0 0 {name=MD
l=4u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 300 40 0 0 {name=C1
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -80 0 1 {name=p1 lab=STACK_DRAIN}
C {devices/lab_pin.sym} -20 -50 0 0 {name=p2 lab=VCAS}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p3 lab=VSS}
C {devices/lab_pin.sym} 20 -20 0 1 {name=p4 lab=mid}
C {devices/lab_pin.sym} 20 70 0 1 {name=p5 lab=mid}
C {devices/lab_pin.sym} -20 100 0 0 {name=p6 lab=VBN}
C {devices/lab_pin.sym} 20 100 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 220 -50 0 1 {name=p13 lab=CAS_DIODE}
C {devices/lab_pin.sym} 180 -20 0 0 {name=p14 lab=VCAS}
C {devices/lab_pin.sym} 220 -20 0 1 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 220 10 0 1 {name=p16 lab=VSS}
C {devices/lab_pin.sym} 300 10 0 1 {name=p17 lab=VCAS}
C {devices/lab_pin.sym} 300 70 0 1 {name=p18 lab=VSS}
C {devices/iopin.sym} -200 -200 0 0 {name=p10 lab=VBN}
C {devices/iopin.sym} -200 -170 0 0 {name=p11 lab=VCAS}
C {devices/iopin.sym} -200 -140 0 0 {name=p19 lab=STACK_DRAIN}
C {devices/iopin.sym} -200 -110 0 0 {name=p12 lab=VSS}
C {devices/iopin.sym} -200 -80 0 0 {name=p20 lab=CAS_DIODE}
