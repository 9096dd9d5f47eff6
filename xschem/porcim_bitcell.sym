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
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WL dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=BL dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=BLB dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=AL dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=D dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {WL} -75 -26 0 0 0.2 0.2 {}
T {AL} -75 -6 0 0 0.2 0.2 {}
T {BL} 75 -26 0 1 0.2 0.2 {}
T {BLB} 75 -6 0 1 0.2 0.2 {}
T {D} 75 14 0 1 0.2 0.2 {}
T {VDD} -4 -36 3 1 0.2 0.2 {}
T {VSS} -4 36 3 0 0.2 0.2 {}
T {@symname} -80 65 0 0 0.25 0.25 {}
T {@name} -80 -95 0 0 0.25 0.25 {}
