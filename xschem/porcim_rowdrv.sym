v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=WLS dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=WLP dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=AL dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=WL dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vref dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {A} -75 -36 0 0 0.2 0.2 {}
T {WLS} -75 -16 0 0 0.2 0.2 {}
T {WLP} -75 4 0 0 0.2 0.2 {}
T {vref} -75 24 0 0 0.2 0.2 {}
T {AL} 75 -36 0 1 0.2 0.2 {}
T {WL} 75 -16 0 1 0.2 0.2 {}
T {VDD} -4 -46 3 1 0.2 0.2 {}
T {VSS} -4 46 3 0 0.2 0.2 {}
T {@symname} -80 75 0 0 0.25 0.25 {}
T {@name} -80 -105 0 0 0.25 0.25 {}
