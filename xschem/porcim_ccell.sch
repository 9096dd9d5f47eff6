v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {l 0.5u passes vref at ss, 2x min w settles t in 6.6 ns} -160 70 0 0 0.2 0.2 {}
T {long l passes vref at ss, small charge onto cl} 390 70 0 0 0.2 0.2 {}
T {16 um2 unit for matching, overlap floor near 0.1 lsb} -20 210 0 0 0.2 0.2 {}
N 30 20 210 20 {}
N 120 20 120 60 {}
N 120 120 120 160 {}
N -30 20 -100 20 {}
N 270 20 340 20 {}
N 0 -20 0 -80 {}
N 240 -20 240 -80 {}
N 120 20 120 -80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 3 1 {name=MC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 3 1 {name=MS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 90 0 0 {name=CU model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 120 160 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 20 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 240 20 3 0 {name=l3 lab=VSS}
C {iopin.sym} -100 20 0 1 {name=l4 lab=D}
C {iopin.sym} 340 20 0 0 {name=l5 lab=CL}
C {iopin.sym} 0 -80 3 0 {name=l6 lab=CS}
C {iopin.sym} 240 -80 3 0 {name=l7 lab=SH}
C {iopin.sym} 120 -80 3 0 {name=l8 lab=T}
C {iopin.sym} -100 160 0 1 {name=l9 lab=VSS}
