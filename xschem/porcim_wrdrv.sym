v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
P 4 5 -80 -30 80 -30 80 30 -80 30 -80 -30 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=DIN dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=WEN dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=BL dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=BLB dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {DIN} -75 -16 0 0 0.2 0.2 {}
T {WEN} -75 4 0 0 0.2 0.2 {}
T {BL} 75 -16 0 1 0.2 0.2 {}
T {BLB} 75 4 0 1 0.2 0.2 {}
T {VDD} -4 -26 3 1 0.2 0.2 {}
T {VSS} -4 26 3 0 0.2 0.2 {}
T {@symname} -80 55 0 0 0.25 0.25 {}
T {@name} -80 -85 0 0 0.25 0.25 {}
