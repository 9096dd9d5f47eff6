v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 50 -80 50 {}
L 4 80 0 100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 70 0 90 {}
P 4 5 -80 -40 80 -40 80 70 -80 70 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=CMPCLK dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=DOUT dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {INP} -75 -26 0 0 0.2 0.2 {}
T {INN} -75 14 0 0 0.2 0.2 {}
T {CMPCLK} -75 44 0 0 0.2 0.2 {}
T {DOUT} 75 -6 0 1 0.2 0.2 {}
T {VDD} -4 -36 3 1 0.2 0.2 {}
T {VSS} -4 66 3 0 0.2 0.2 {}
T {+} -60 -26 0 0 0.2 0.2 {}
T {-} -60 14 0 0 0.2 0.2 {}
T {@symname} -80 95 0 0 0.25 0.25 {}
T {@name} -80 -75 0 0 0.25 0.25 {}
