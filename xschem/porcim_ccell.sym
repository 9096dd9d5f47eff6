v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -40 -40 -40 -20 {}
L 4 0 -40 0 -20 {}
L 4 40 -40 40 -20 {}
L 4 0 20 0 40 {}
P 4 5 -80 -20 80 -20 80 20 -80 20 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=T dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=CL dir=inout}
B 5 -42.5 -42.5 -37.5 -37.5 {name=CS dir=inout}
B 5 37.5 -42.5 42.5 -37.5 {name=SH dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {D} -75 -6 0 0 0.2 0.2 {}
T {CL} 75 -6 0 1 0.2 0.2 {}
T {CS} -44 -16 3 1 0.2 0.2 {}
T {T} -4 -16 3 1 0.2 0.2 {}
T {SH} 36 -16 3 1 0.2 0.2 {}
T {VSS} -4 16 3 0 0.2 0.2 {}
T {@symname} -80 45 0 0 0.25 0.25 {}
T {@name} -80 -75 0 0 0.25 0.25 {}
