v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range inverter, static, as the trim inverters} -100 -80 0 0 0.2 0.2 {}
T {i_t and i_cas are split here, rather than switching the reference stack from 16 to 128 unit copies,
which would take 112 more unit cells in the drawn array (about 0.016 mm2) and lower vbn as far,
since the stack's current density falls by 8 either way. the price is vbn and vcas 8 times slower,
and the electrode steps still settle within 1 us} -100 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RANGE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=range_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MIN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=range_b}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=RANGE}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VSS}
T {led range bypass, 17 mV at ss 1.08 V and trim code 31. with RANGE high its gate is at VSS,
its source at the stack drain and its drain above it, so it is off} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MB
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l9 lab=STACK_DRAIN}
C {devices/lab_pin.sym} 230 0 0 0 {name=l10 lab=range_b}
C {devices/lab_pin.sym} 270 30 0 0 {name=l11 lab=IT}
C {devices/lab_pin.sym} 270 0 0 0 {name=l12 lab=VSS}
T {splitter: 8 equal branches of i_t, gates at VSS while RANGE is high. w/l 0.2 puts the common
source 0.28 to 0.33 V above the stack drain, about at v_dssat, and at 0.80 V at most (ss 1.08 V,
trim code 31), where the trim units keep 0.12 V over their own v_dssat. the branches split evenly
only while their drains sit alike (see the dump diode). 320 um2 a branch. wells on VDD: on the
common source, their gate and well capacitance loaded the stack drain in the led range and took
the bias loop's phase margin to 21 deg, and the body effect gives the drains 0.1 V more room} 500 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MS0
l=40u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l13 lab=IT}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=range_b}
C {devices/lab_pin.sym} 520 30 0 0 {name=l15 lab=STACK_DRAIN}
C {devices/lab_pin.sym} 520 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MS1
l=40u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l17 lab=IT}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=range_b}
C {devices/lab_pin.sym} 720 30 0 0 {name=l19 lab=DUMP}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MS2
l=40u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l21 lab=IT}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=range_b}
C {devices/lab_pin.sym} 920 30 0 0 {name=l23 lab=DUMP}
C {devices/lab_pin.sym} 920 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MS3
l=40u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l25 lab=IT}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l26 lab=range_b}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l27 lab=DUMP}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MS4
l=40u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l29 lab=IT}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l30 lab=range_b}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l31 lab=DUMP}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MS5
l=40u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l33 lab=IT}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l34 lab=range_b}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l35 lab=DUMP}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MS6
l=40u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l37 lab=IT}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l38 lab=range_b}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l39 lab=DUMP}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MS7
l=40u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l41 lab=IT}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l42 lab=range_b}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l43 lab=DUMP}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l44 lab=VDD}
T {branch 0 feeds the stack} 500 60 0 0 0.2 0.2 {}
T {branches 1 to 7 go to the dump} 700 60 0 0 0.2 0.2 {}
T {dump diode: six copies of bias_amp's set point diode, each near that diode's current at trim
code 16, so the dump follows the stack drain over the corners (6 to 10 mV under it at code 16,
13 to 17 mV over at code 31). 10 mV between the drains moves the split by about 0.3 %} 500 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MD
l=10u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 220 0 0 {name=l45 lab=DUMP}
C {devices/lab_pin.sym} 580 250 0 0 {name=l46 lab=DUMP}
C {devices/lab_pin.sym} 620 280 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 250 0 0 {name=l48 lab=VSS}
T {i_cas bypass, as above} 200 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MBC
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 470 0 0 {name=l49 lab=VCAS}
C {devices/lab_pin.sym} 230 500 0 0 {name=l50 lab=range_b}
C {devices/lab_pin.sym} 270 530 0 0 {name=l51 lab=ICAS}
C {devices/lab_pin.sym} 270 500 0 0 {name=l52 lab=VSS}
T {i_cas splitter, 8 equal branches, 3 of them kept. with one kept, vcas fell 120 to 140 mV, about
55 mV more than the cascodes' v_gs, since the cascode gate diode runs in moderate inversion,
and the bottom devices lost a third of their v_ds. 3/8 lowers vcas by 70 to 80 mV and keeps
their v_ds as in the led range. vcas sets no ratio, so these are small} 500 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MC0
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 470 0 0 {name=l53 lab=ICAS}
C {devices/lab_pin.sym} 480 500 0 0 {name=l54 lab=range_b}
C {devices/lab_pin.sym} 520 530 0 0 {name=l55 lab=VCAS}
C {devices/lab_pin.sym} 520 500 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MC1
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 470 0 0 {name=l57 lab=ICAS}
C {devices/lab_pin.sym} 680 500 0 0 {name=l58 lab=range_b}
C {devices/lab_pin.sym} 720 530 0 0 {name=l59 lab=VCAS}
C {devices/lab_pin.sym} 720 500 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MC2
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 0 {name=l61 lab=ICAS}
C {devices/lab_pin.sym} 880 500 0 0 {name=l62 lab=range_b}
C {devices/lab_pin.sym} 920 530 0 0 {name=l63 lab=VCAS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MC3
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l65 lab=ICAS}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l66 lab=range_b}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MC4
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l69 lab=ICAS}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l70 lab=range_b}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MC5
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l73 lab=ICAS}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l74 lab=range_b}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=MC6
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l77 lab=ICAS}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l78 lab=range_b}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=MC7
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 470 0 0 {name=l81 lab=ICAS}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l82 lab=range_b}
C {devices/lab_pin.sym} 1920 530 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1920 500 0 0 {name=l84 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=IT}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=ICAS}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=STACK_DRAIN}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=VCAS}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=RANGE}
T {pmos half of the bypass, gate on RANGE. while the stack is starved at a start or a wake the stack
drain runs up to about 0.8 V, where the nmos alone stops passing i_t, and the trim mirror's output
then rose to about 1.05 V and came back only after vbn had run past its value: the peak after a 1 us
supply ramp at slow was 18.3 %, 10.1 % with a 2 um pmos and 8.3 % with this 6 um one, which leaves the
bias loop's margin at slow unchanged} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MBP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -230 0 0 {name=l90 lab=IT}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l91 lab=RANGE}
C {devices/lab_pin.sym} 270 -170 0 0 {name=l92 lab=STACK_DRAIN}
C {devices/lab_pin.sym} 270 -200 0 0 {name=l93 lab=VDD}
