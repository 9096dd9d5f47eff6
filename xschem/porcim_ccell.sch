v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/compute.py} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=D}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=T}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=CL}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=CS}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=SH}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=T}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {l 0.5u passes vref at ss, w 2x min: T settles in 6.6 ns at ss} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CU model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=T}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=VSS}
T {16 um2 unit: matching and 16 Col/Cu near 0.1 LSB} 20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l7 lab=T}
C {lab_pin.sym} -20 400 0 0 {name=l8 lab=SH}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=CL}
C {lab_pin.sym} 20 400 0 0 {name=l10 lab=VSS}
T {long l: passes vref at ss, small charge onto CL} 40 390 0 0 0.2 0.2 {}
