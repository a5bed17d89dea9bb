v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -140 60 -140 60 140 -60 140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 120 -60 120 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VDD dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VBP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=TRIM4 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRIM3 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIM0 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=IT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=ICAS dir=out}
T {VDD} -55 -127 0 0 0.15 0.15 {}
T {VSS} -55 113 0 0 0.15 0.15 {}
T {VBP} -55 -87 0 0 0.15 0.15 {}
T {TRIM4} -55 -47 0 0 0.15 0.15 {}
T {TRIM3} -55 -27 0 0 0.15 0.15 {}
T {TRIM2} -55 -7 0 0 0.15 0.15 {}
T {TRIM1} -55 13 0 0 0.15 0.15 {}
T {TRIM0} -55 33 0 0 0.15 0.15 {}
T {IT} 35 -27 0 0 0.15 0.15 {}
T {ICAS} 20 13 0 0 0.15 0.15 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -160 0 0 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VCAS dir=inout}
T {VCAS} 25 53 0 0 0.15 0.15 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=CAS_DIODE dir=inout}
T {CAS_DIODE} 25 73 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=EN dir=in}
T {EN} -55 73 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=EN_B dir=in}
T {EN_B} -55 93 0 0 0.15 0.15 {}
