v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up, weaker than the access device} -430 -100 0 0 0.2 0.2 {}
T {pull-down, cell ratio 1.7} -430 90 0 0 0.2 0.2 {}
T {pull-up, weaker than the access device} 190 -100 0 0 0.2 0.2 {}
T {pull-down, cell ratio 1.7} 190 90 0 0 0.2 0.2 {}
T {access, minimum} -260 60 0 0 0.2 0.2 {}
T {access, minimum} 180 60 0 0 0.2 0.2 {}
T {long l passes vref at ss and sf, about 12 kohm} 590 -100 0 0 0.2 0.2 {}
T {passes ground only, minimum l} 590 90 0 0 0.2 0.2 {}
N -120 -30 -120 30 {}
N 120 -30 120 30 {}
N -80 -60 -60 -60 {}
N -60 -60 -60 60 {}
N -60 60 -80 60 {}
N 80 -60 60 -60 {}
N 60 -60 60 60 {}
N 60 60 80 60 {}
N -120 10 60 10 {}
N 120 -10 -60 -10 {}
N -150 -130 150 -130 {}
N -120 -90 -120 -130 {}
N 120 -90 120 -130 {}
N -150 130 150 130 {}
N -120 90 -120 130 {}
N 120 90 120 130 {}
N -170 -20 -120 -20 {}
N 170 -20 120 -20 {}
N -300 -200 -300 200 {}
N -230 -20 -300 -20 {}
N 300 -200 300 200 {}
N 230 -20 300 -20 {}
N -200 20 -200 180 {}
N 200 20 200 180 {}
N -340 180 340 180 {}
N 520 -30 520 30 {}
N 520 0 600 0 {}
N 520 -90 520 -130 {}
N 520 90 520 130 {}
N 480 -60 440 -60 {}
N 480 60 440 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 1 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 1 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -120 10 0 0 {name=l1 lab=Q}
C {lab_wire.sym} 120 -10 0 1 {name=l2 lab=QB}
C {lab_pin.sym} -150 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -150 130 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -120 -60 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -120 60 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 120 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 3 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 1 1 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -20 1 0 {name=l9 lab=VSS}
C {lab_pin.sym} 200 -20 1 0 {name=l10 lab=VSS}
C {iopin.sym} -300 -200 3 0 {name=l11 lab=BL}
C {iopin.sym} 300 -200 3 0 {name=l12 lab=BLB}
C {iopin.sym} -340 180 0 1 {name=l13 lab=WL}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=M7 l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 600 0 0 0 {name=l14 lab=D}
C {iopin.sym} 520 -130 3 0 {name=l15 lab=AL}
C {lab_pin.sym} 520 130 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 440 -60 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 440 60 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 520 -60 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 60 0 1 {name=l20 lab=VSS}
C {iopin.sym} -520 -260 0 1 {name=l21 lab=VDD}
C {iopin.sym} -520 -230 0 1 {name=l22 lab=VSS}
