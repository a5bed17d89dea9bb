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
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 50 0 70 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBN dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VCAS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=STACK_DRAIN dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=CAS_DIODE dir=inout}
T {VBN} 55 -27.5 0 1 0.2 0.2 {}
T {VCAS} 55 12.5 0 1 0.2 0.2 {}
T {STACK_DRAIN} 55 -7.5 0 1 0.2 0.2 {}
T {VSS} 5 32.5 0 0 0.2 0.2 {}
T {CAS_DIODE} 55 32.5 0 1 0.2 0.2 {}
T {@symname} -35 -7.5 0 0 0.25 0.25 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
