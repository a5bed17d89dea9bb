v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 60 -60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=STACK_DRAIN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VBN dir=out}
T {VDD} -55 -67 0 0 0.15 0.15 {}
T {VSS} -55 53 0 0 0.15 0.15 {}
T {VBP} -55 -27 0 0 0.15 0.15 {}
T {STACK_DRAIN} -55 13 0 0 0.15 0.15 {}
T {VBN} 30 -7 0 0 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=EN_B dir=in}
T {EN_B} -55 33 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RANGE dir=in}
T {RANGE} -55 -7 0 0 0.15 0.15 {}
