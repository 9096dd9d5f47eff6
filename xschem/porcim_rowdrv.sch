v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=WLS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=WLP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=AL}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=WL}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vref}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNACTB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p9 lab=act_b}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=p12 lab=VSS}
T {drives the pull-down and the next inverter} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPACTB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p13 lab=act_b}
C {lab_pin.sym} -20 200 0 0 {name=p14 lab=A}
C {lab_pin.sym} 20 170 0 0 {name=p15 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=p16 lab=VDD}
T {drives the pull-down and the next inverter} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNACT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p17 lab=act}
C {lab_pin.sym} -20 400 0 0 {name=p18 lab=act_b}
C {lab_pin.sym} 20 430 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=p20 lab=VSS}
T {drives the 1 um2 pull-up gate} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPACT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p21 lab=act}
C {lab_pin.sym} -20 600 0 0 {name=p22 lab=act_b}
C {lab_pin.sym} 20 570 0 0 {name=p23 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=p24 lab=VDD}
T {drives the 1 um2 pull-up gate} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MPU l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=p25 lab=vref}
C {lab_pin.sym} -20 800 0 0 {name=p26 lab=act}
C {lab_pin.sym} 20 830 0 0 {name=p27 lab=AL}
C {lab_pin.sym} 20 800 0 0 {name=p28 lab=VSS}
T {long l passes vref at ss and sf, w for about 6 kohm} 50 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=p29 lab=AL}
C {lab_pin.sym} -20 1000 0 0 {name=p30 lab=act_b}
C {lab_pin.sym} 20 1030 0 0 {name=p31 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=p32 lab=VSS}
T {passes ground only, so minimum length} 50 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNWLSELA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=p33 lab=wl_b}
C {lab_pin.sym} -20 1200 0 0 {name=p34 lab=WLS}
C {lab_pin.sym} 20 1230 0 0 {name=p35 lab=wlsel_stack}
C {lab_pin.sym} 20 1200 0 0 {name=p36 lab=VSS}
T {row select, small} 50 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNWLSELB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=p37 lab=wlsel_stack}
C {lab_pin.sym} -20 1400 0 0 {name=p38 lab=WLP}
C {lab_pin.sym} 20 1430 0 0 {name=p39 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=p40 lab=VSS}
T {row select, small} 50 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPWLSELA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=p41 lab=wl_b}
C {lab_pin.sym} 380 0 0 0 {name=p42 lab=WLS}
C {lab_pin.sym} 420 -30 0 0 {name=p43 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=p44 lab=VDD}
T {row select, small} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPWLSELB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=p45 lab=wl_b}
C {lab_pin.sym} 380 200 0 0 {name=p46 lab=WLP}
C {lab_pin.sym} 420 170 0 0 {name=p47 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=p48 lab=VDD}
T {row select, small} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNWLBUF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=p49 lab=WL}
C {lab_pin.sym} 380 400 0 0 {name=p50 lab=wl_b}
C {lab_pin.sym} 420 430 0 0 {name=p51 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=p52 lab=VSS}
T {two access gates and the row wire} 450 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPWLBUF l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=p53 lab=WL}
C {lab_pin.sym} 380 600 0 0 {name=p54 lab=wl_b}
C {lab_pin.sym} 420 570 0 0 {name=p55 lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=p56 lab=VDD}
T {two access gates and the row wire} 450 580 0 0 0.2 0.2 {}
