v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 80 -60 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IT dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ICAS dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=STACK_DRAIN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VCAS dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=RANGE dir=in}
T {VDD} -55 -87 0 0 0.15 0.15 {}
T {VSS} -55 73 0 0 0.15 0.15 {}
T {IT} -55 -47 0 0 0.15 0.15 {}
T {ICAS} -55 -7 0 0 0.15 0.15 {}
T {STACK_DRAIN} 55 -47 0 1 0.15 0.15 {}
T {VCAS} 55 -7 0 1 0.15 0.15 {}
T {RANGE} -55 33 0 0 0.15 0.15 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -120 0 0 0.2 0.2 {}
