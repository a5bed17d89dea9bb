v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IDUMP dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=DUMP dir=inout}
T {IDUMP} -55 -7.5 0 0 0.2 0.2 {}
T {DUMP} 55 -7.5 0 1 0.2 0.2 {}
T {VDD} 5 -47.5 0 0 0.2 0.2 {}
T {VSS} 5 32.5 0 0 0.2 0.2 {}
T {@symname} -35 -27.5 0 0 0.25 0.25 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=GATE dir=in}
T {GATE} -55 33 0 0 0.15 0.15 {}
