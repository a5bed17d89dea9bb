v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 0 60 0 80 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 -30 -80 -30 -60 {}
L 4 -30 60 -30 80 {}
L 4 30 -80 30 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SEL dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=D dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=IOUT dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=IDUMP dir=inout}
B 5 27.5 -82.5 32.5 -77.5 {name=VH dir=in}
B 5 -32.5 -82.5 -27.5 -77.5 {name=VDD dir=inout}
B 5 -32.5 77.5 -27.5 82.5 {name=VSS dir=inout}
T {SEL} -55 -7.5 0 0 0.2 0.2 {}
T {D} 5 42.5 0 0 0.2 0.2 {}
T {IOUT} 55 -37.5 0 1 0.2 0.2 {}
T {IDUMP} 55 22.5 0 1 0.2 0.2 {}
T {VDD} -25 -57.5 0 0 0.2 0.2 {}
T {VSS} -25 42.5 0 0 0.2 0.2 {}
T {VH} 25 -57.5 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=EN_B dir=in}
T {EN_B} -55 33 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=EN dir=in}
T {EN} -55 45 0 0 0.15 0.15 {}
