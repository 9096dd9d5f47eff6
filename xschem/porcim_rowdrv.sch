v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drives the pull-down and the next inverter} 40 -80 0 0 0.2 0.2 {}
T {drives the 1 um2 pull-up gate} 340 -80 0 0 0.2 0.2 {}
T {long l passes vref at ss and sf, about 6 kohm} 690 -100 0 0 0.2 0.2 {}
T {passes ground only, minimum l} 690 90 0 0 0.2 0.2 {}
T {row select, small: wlp drives sixteen of them} 270 310 0 0 0.2 0.2 {}
T {two access gates and the row wire} 440 320 0 0 0.2 0.2 {}
N 20 -20 20 20 {}
N -20 -50 -40 -50 {}
N -40 -50 -40 50 {}
N -40 50 -20 50 {}
N 20 -80 20 -100 {}
N 20 80 20 100 {}
N 320 -20 320 20 {}
N 280 -50 260 -50 {}
N 260 -50 260 50 {}
N 260 50 280 50 {}
N 320 -80 320 -100 {}
N 320 80 320 100 {}
N -120 0 -40 0 {}
N 20 0 260 0 {}
N 320 0 500 0 {}
N 500 0 500 -60 {}
N 500 -60 580 -60 {}
N 140 0 140 120 {}
N 140 120 540 120 {}
N 540 120 540 60 {}
N 540 60 580 60 {}
N 620 -30 620 30 {}
N 620 -90 620 -130 {}
N 620 90 620 110 {}
N 620 0 760 0 {}
N 120 370 120 410 {}
N 220 370 220 400 {}
N 220 400 120 400 {}
N 120 470 120 490 {}
N 80 340 60 340 {}
N 60 340 60 440 {}
N 60 440 80 440 {}
N 180 340 160 340 {}
N 160 340 160 280 {}
N 160 280 40 280 {}
N 40 280 40 520 {}
N 40 520 80 520 {}
N 120 310 120 290 {}
N 220 310 220 290 {}
N 120 550 120 570 {}
N -120 400 60 400 {}
N -120 440 40 440 {}
N 420 380 420 420 {}
N 380 350 360 350 {}
N 360 350 360 450 {}
N 360 450 380 450 {}
N 420 320 420 300 {}
N 420 480 420 500 {}
N 120 400 360 400 {}
N 420 400 760 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPACTB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MNACTB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -100 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 100 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -50 0 0 {name=MPACT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MNACT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -100 1 0 {name=l5 lab=VDD}
C {lab_pin.sym} 320 100 3 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 50 0 1 {name=l8 lab=VSS}
C {iopin.sym} -120 0 0 1 {name=l9 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=MPU l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 140 60 0 0 {name=l10 lab=act_b}
C {lab_wire.sym} 500 -30 0 0 {name=l11 lab=act}
C {iopin.sym} 620 -130 3 0 {name=l12 lab=vref}
C {lab_pin.sym} 620 110 3 0 {name=l13 lab=VSS}
C {lab_pin.sym} 620 -60 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l15 lab=VSS}
C {iopin.sym} 760 0 0 0 {name=l16 lab=AL}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 340 0 0 {name=MPWLSELA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MPWLSELB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MNWLSELA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=MNWLSELB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 1 0 {name=l17 lab=VDD}
C {lab_pin.sym} 120 340 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 220 290 1 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 340 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 120 570 3 0 {name=l21 lab=VSS}
C {lab_pin.sym} 120 440 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 120 520 0 1 {name=l23 lab=VSS}
C {iopin.sym} -120 400 0 1 {name=l24 lab=WLS}
C {iopin.sym} -120 440 0 1 {name=l25 lab=WLP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=MPWLBUF l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MNWLBUF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 300 1 0 {name=l26 lab=VDD}
C {lab_pin.sym} 420 500 3 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 350 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 420 450 0 1 {name=l29 lab=VSS}
C {lab_wire.sym} 300 400 0 0 {name=l30 lab=wl_b}
C {iopin.sym} 760 400 0 0 {name=l31 lab=WL}
C {iopin.sym} -120 -200 0 1 {name=l32 lab=VDD}
C {iopin.sym} -120 -170 0 1 {name=l33 lab=VSS}
