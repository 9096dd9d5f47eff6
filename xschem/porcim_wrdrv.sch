v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter, minimum} -100 170 0 0 0.2 0.2 {}
T {input inverter, minimum} -100 440 0 0 0.2 0.2 {}
T {drives the 8 um bitline inverter} 570 -150 0 0 0.2 0.2 {}
T {drives the 8 um bitline inverter} 570 370 0 0 0.2 0.2 {}
T {sinks 16 cells at once in test mode} 740 -80 0 0 0.2 0.2 {}
T {sinks 16 cells at once in test mode} 740 440 0 0 0.2 0.2 {}
N 120 230 120 270 {}
N 80 200 60 200 {}
N 60 200 60 300 {}
N 60 300 80 300 {}
N 120 170 120 150 {}
N 120 330 120 350 {}
N 120 500 120 540 {}
N 80 470 60 470 {}
N 60 470 60 570 {}
N 60 570 80 570 {}
N 120 440 120 420 {}
N 120 600 120 620 {}
N -200 250 60 250 {}
N -200 0 340 0 {}
N -100 0 -100 520 {}
N -100 520 60 520 {}
N 420 -90 420 -70 {}
N 420 -10 420 30 {}
N 520 30 520 0 {}
N 520 0 420 0 {}
N 380 -120 360 -120 {}
N 360 -120 360 60 {}
N 360 60 380 60 {}
N 480 60 460 60 {}
N 460 60 460 130 {}
N 460 130 340 130 {}
N 340 130 340 -40 {}
N 340 -40 380 -40 {}
N 420 -150 420 -170 {}
N 420 90 420 110 {}
N 520 90 520 110 {}
N 420 430 420 450 {}
N 420 510 420 550 {}
N 520 550 520 520 {}
N 520 520 420 520 {}
N 380 400 360 400 {}
N 360 400 360 580 {}
N 360 580 380 580 {}
N 480 580 460 580 {}
N 460 580 460 650 {}
N 460 650 340 650 {}
N 340 650 340 480 {}
N 340 480 380 480 {}
N 420 370 420 350 {}
N 420 610 420 630 {}
N 520 610 520 630 {}
N 120 250 250 250 {}
N 250 250 250 30 {}
N 250 30 360 30 {}
N 250 250 250 550 {}
N 250 550 360 550 {}
N 120 520 340 520 {}
N 720 -20 720 20 {}
N 680 -50 660 -50 {}
N 660 -50 660 50 {}
N 660 50 680 50 {}
N 720 -80 720 -100 {}
N 720 80 720 100 {}
N 720 500 720 540 {}
N 680 470 660 470 {}
N 660 470 660 570 {}
N 660 570 680 570 {}
N 720 440 720 420 {}
N 720 600 720 620 {}
N 420 0 660 0 {}
N 420 520 660 520 {}
N 720 0 900 0 {}
N 720 520 900 520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPWENB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MNWENB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} 120 350 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 470 0 0 {name=MPDINB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 570 0 0 {name=MNDINB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 1 0 {name=l5 lab=VDD}
C {lab_pin.sym} 120 620 3 0 {name=l6 lab=VSS}
C {lab_pin.sym} 120 470 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 120 570 0 1 {name=l8 lab=VSS}
C {iopin.sym} -200 250 0 1 {name=l9 lab=WEN}
C {iopin.sym} -200 0 0 1 {name=l10 lab=DIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MPBLLOWA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=MPBLLOWB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNBLLOWA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MNBLLOWB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -170 1 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 110 3 0 {name=l12 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 520 110 3 0 {name=l14 lab=VSS}
C {lab_pin.sym} 520 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -120 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 420 -40 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPBLBLOWA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MPBLBLOWB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 580 0 0 {name=MNBLBLOWA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=MNBLBLOWB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 350 1 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 630 3 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 580 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 520 630 3 0 {name=l21 lab=VSS}
C {lab_pin.sym} 520 580 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l24 lab=VDD}
C {lab_wire.sym} 250 140 0 0 {name=l25 lab=wen_b}
C {lab_wire.sym} 200 520 0 0 {name=l26 lab=din_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -50 0 0 {name=MPBL l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=MNBL l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -100 1 0 {name=l27 lab=VDD}
C {lab_pin.sym} 720 100 3 0 {name=l28 lab=VSS}
C {lab_pin.sym} 720 -50 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 720 50 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 470 0 0 {name=MPBLB l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 570 0 0 {name=MNBLB l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 1 0 {name=l31 lab=VDD}
C {lab_pin.sym} 720 620 3 0 {name=l32 lab=VSS}
C {lab_pin.sym} 720 470 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 720 570 0 1 {name=l34 lab=VSS}
C {lab_wire.sym} 560 0 0 0 {name=l35 lab=bl_low}
C {lab_wire.sym} 560 520 0 0 {name=l36 lab=blb_low}
C {iopin.sym} 900 0 0 0 {name=l37 lab=BL}
C {iopin.sym} 900 520 0 0 {name=l38 lab=BLB}
C {iopin.sym} -200 -200 0 1 {name=l39 lab=VDD}
C {iopin.sym} -200 -170 0 1 {name=l40 lab=VSS}
