v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=WL}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=BL}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=BLB}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=AL}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=D}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p8 lab=QB}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=Q}
C {lab_pin.sym} 20 30 0 0 {name=p10 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=VSS}
T {pull-down, cell ratio 1.7 over the access device} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p12 lab=QB}
C {lab_pin.sym} -20 200 0 0 {name=p13 lab=Q}
C {lab_pin.sym} 20 170 0 0 {name=p14 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=p15 lab=VDD}
T {pull-up, weaker than the access device for writes} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p16 lab=Q}
C {lab_pin.sym} -20 400 0 0 {name=p17 lab=QB}
C {lab_pin.sym} 20 430 0 0 {name=p18 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=p19 lab=VSS}
T {pull-down, cell ratio 1.7 over the access device} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p20 lab=Q}
C {lab_pin.sym} -20 600 0 0 {name=p21 lab=QB}
C {lab_pin.sym} 20 570 0 0 {name=p22 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=p23 lab=VDD}
T {pull-up, weaker than the access device for writes} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=p24 lab=BL}
C {lab_pin.sym} -20 800 0 0 {name=p25 lab=WL}
C {lab_pin.sym} 20 830 0 0 {name=p26 lab=Q}
C {lab_pin.sym} 20 800 0 0 {name=p27 lab=VSS}
T {access, minimum} 50 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=p28 lab=BLB}
C {lab_pin.sym} -20 1000 0 0 {name=p29 lab=WL}
C {lab_pin.sym} 20 1030 0 0 {name=p30 lab=QB}
C {lab_pin.sym} 20 1000 0 0 {name=p31 lab=VSS}
T {access, minimum} 50 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M7 l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=p32 lab=AL}
C {lab_pin.sym} -20 1200 0 0 {name=p33 lab=Q}
C {lab_pin.sym} 20 1230 0 0 {name=p34 lab=D}
C {lab_pin.sym} 20 1200 0 0 {name=p35 lab=VSS}
T {long l passes vref at ss and sf, w for about 12 kohm} 50 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=p36 lab=D}
C {lab_pin.sym} -20 1400 0 0 {name=p37 lab=QB}
C {lab_pin.sym} 20 1430 0 0 {name=p38 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=p39 lab=VSS}
T {passes ground only, so minimum length} 50 1380 0 0 0.2 0.2 {}
