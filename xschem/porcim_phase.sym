v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WEN dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=CS dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=CSF dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=WLP dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=RSTL dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=SH dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=CMPCLK dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CLK} -75 -46 0 0 0.2 0.2 {}
T {WEN} -75 -26 0 0 0.2 0.2 {}
T {CS} -75 -6 0 0 0.2 0.2 {}
T {CSF} 75 -46 0 1 0.2 0.2 {}
T {WLP} 75 -26 0 1 0.2 0.2 {}
T {RSTL} 75 -6 0 1 0.2 0.2 {}
T {SH} 75 14 0 1 0.2 0.2 {}
T {CMPCLK} 75 34 0 1 0.2 0.2 {}
T {VDD} -4 -56 3 1 0.2 0.2 {}
T {VSS} -4 56 3 0 0.2 0.2 {}
T {@symname} -80 85 0 0 0.25 0.25 {}
T {@name} -80 -115 0 0 0.25 0.25 {}
