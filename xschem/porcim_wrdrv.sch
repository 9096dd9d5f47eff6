v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=DIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=WEN}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=BL}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=BLB}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNDINB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=din_b}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=DIN}
C {lab_pin.sym} 20 30 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=p10 lab=VSS}
T {input inverter, minimum} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPDINB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p11 lab=din_b}
C {lab_pin.sym} -20 200 0 0 {name=p12 lab=DIN}
C {lab_pin.sym} 20 170 0 0 {name=p13 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=p14 lab=VDD}
T {input inverter, minimum} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNWENB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p15 lab=wen_b}
C {lab_pin.sym} -20 400 0 0 {name=p16 lab=WEN}
C {lab_pin.sym} 20 430 0 0 {name=p17 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=p18 lab=VSS}
T {input inverter, minimum} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPWENB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p19 lab=wen_b}
C {lab_pin.sym} -20 600 0 0 {name=p20 lab=WEN}
C {lab_pin.sym} 20 570 0 0 {name=p21 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=p22 lab=VDD}
T {input inverter, minimum} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNBLLOWA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=p23 lab=bl_low}
C {lab_pin.sym} -20 800 0 0 {name=p24 lab=wen_b}
C {lab_pin.sym} 20 830 0 0 {name=p25 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=p26 lab=VSS}
T {drives the 8 um bitline inverter} 50 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNBLLOWB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=p27 lab=bl_low}
C {lab_pin.sym} -20 1000 0 0 {name=p28 lab=DIN}
C {lab_pin.sym} 20 1030 0 0 {name=p29 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=p30 lab=VSS}
T {drives the 8 um bitline inverter} 50 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPBLLOWA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=p31 lab=bllow_stack}
C {lab_pin.sym} -20 1200 0 0 {name=p32 lab=wen_b}
C {lab_pin.sym} 20 1170 0 0 {name=p33 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=p34 lab=VDD}
T {drives the 8 um bitline inverter} 50 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPBLLOWB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=p35 lab=bl_low}
C {lab_pin.sym} -20 1400 0 0 {name=p36 lab=DIN}
C {lab_pin.sym} 20 1370 0 0 {name=p37 lab=bllow_stack}
C {lab_pin.sym} 20 1400 0 0 {name=p38 lab=VDD}
T {drives the 8 um bitline inverter} 50 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNBLBLOWA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p39 lab=blb_low}
C {lab_pin.sym} 380 0 0 0 {name=p40 lab=wen_b}
C {lab_pin.sym} 420 30 0 0 {name=p41 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=p42 lab=VSS}
T {drives the 8 um bitline inverter} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNBLBLOWB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=p43 lab=blb_low}
C {lab_pin.sym} 380 200 0 0 {name=p44 lab=din_b}
C {lab_pin.sym} 420 230 0 0 {name=p45 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=p46 lab=VSS}
T {drives the 8 um bitline inverter} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPBLBLOWA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=p47 lab=blblow_stack}
C {lab_pin.sym} 380 400 0 0 {name=p48 lab=wen_b}
C {lab_pin.sym} 420 370 0 0 {name=p49 lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=p50 lab=VDD}
T {drives the 8 um bitline inverter} 450 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPBLBLOWB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=p51 lab=blb_low}
C {lab_pin.sym} 380 600 0 0 {name=p52 lab=din_b}
C {lab_pin.sym} 420 570 0 0 {name=p53 lab=blblow_stack}
C {lab_pin.sym} 420 600 0 0 {name=p54 lab=VDD}
T {drives the 8 um bitline inverter} 450 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNBL l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=p55 lab=BL}
C {lab_pin.sym} 380 800 0 0 {name=p56 lab=bl_low}
C {lab_pin.sym} 420 830 0 0 {name=p57 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=p58 lab=VSS}
T {sinks 16 cells at once in test mode} 450 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPBL l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=p59 lab=BL}
C {lab_pin.sym} 380 1000 0 0 {name=p60 lab=bl_low}
C {lab_pin.sym} 420 970 0 0 {name=p61 lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=p62 lab=VDD}
T {sinks 16 cells at once in test mode} 450 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNBLB l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=p63 lab=BLB}
C {lab_pin.sym} 380 1200 0 0 {name=p64 lab=blb_low}
C {lab_pin.sym} 420 1230 0 0 {name=p65 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=p66 lab=VSS}
T {sinks 16 cells at once in test mode} 450 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPBLB l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1430 0 0 {name=p67 lab=BLB}
C {lab_pin.sym} 380 1400 0 0 {name=p68 lab=blb_low}
C {lab_pin.sym} 420 1370 0 0 {name=p69 lab=VDD}
C {lab_pin.sym} 420 1400 0 0 {name=p70 lab=VDD}
T {sinks 16 cells at once in test mode} 450 1380 0 0 0.2 0.2 {}
