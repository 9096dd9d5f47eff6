v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=TH0 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TH1 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TH2 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=TH3 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=TH4 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=TH5 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vref dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=VTH dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {TH0} -75 -66 0 0 0.2 0.2 {}
T {TH1} -75 -46 0 0 0.2 0.2 {}
T {TH2} -75 -26 0 0 0.2 0.2 {}
T {TH3} -75 -6 0 0 0.2 0.2 {}
T {TH4} -75 14 0 0 0.2 0.2 {}
T {TH5} -75 34 0 0 0.2 0.2 {}
T {vref} -75 54 0 0 0.2 0.2 {}
T {VTH} 75 -66 0 1 0.2 0.2 {}
T {VDD} -4 -76 3 1 0.2 0.2 {}
T {VSS} -4 76 3 0 0.2 0.2 {}
T {@symname} -80 105 0 0 0.25 0.25 {}
T {@name} -80 -135 0 0 0.25 0.25 {}
