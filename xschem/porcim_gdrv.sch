v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffer} 40 -80 0 0 0.2 0.2 {}
T {drives the pull-up and the ramp switch} 290 -80 0 0 0.2 0.2 {}
T {drop well below the rb drop} 330 -260 0 0 0.2 0.2 {}
T {230 um: the ramp of the 130 um sweep point at half the bias current} 190 -130 0 0 0.2 0.2 {}
T {long l: mirror reference, low vdsat} 330 90 0 0 0.2 0.2 {}
T {samples nb, opens at the csf rise} 560 -190 0 0 0.2 0.2 {}
T {wide: cs rises in about 0.2 ns} 890 -230 0 0 0.2 0.2 {}
T {narrow: keeps the ramp rate of the rc-held design} 890 -50 0 0 0.2 0.2 {}
T {12x mirror: ramp current into cs} 890 120 0 0 0.2 0.2 {}
T {holds cs low after the ramp} 1090 20 0 0 0.2 0.2 {}
T {precharges the timer while cs is high} 1390 -250 0 0 0.2 0.2 {}
T {starts the timer with the ramp} 1040 -70 0 0 0.2 0.2 {}
T {1/20 of mr} 1140 90 0 0 0.2 0.2 {}
T {hold about 1.3 ns after cs at 0.05 v, tt} 1380 -30 0 0 0.2 0.2 {}
T {hold gate: nor of csfb and the timer} 1870 -210 0 0 0.2 0.2 {}
T {long l: trips low on the slow timer} 1790 -130 0 0 0.2 0.2 {}
T {releases the hold at once} 1870 40 0 0 0.2 0.2 {}
T {hold gate} 1890 60 0 0 0.2 0.2 {}
N 20 -20 20 20 {}
N -20 -50 -40 -50 {}
N -40 -50 -40 50 {}
N -40 50 -20 50 {}
N 20 -80 20 -100 {}
N 20 80 20 100 {}
N 270 -20 270 20 {}
N 230 -50 210 -50 {}
N 210 -50 210 50 {}
N 210 50 230 50 {}
N 270 -80 270 -100 {}
N 270 80 270 100 {}
N -120 0 -40 0 {}
N 20 0 210 0 {}
N 520 -170 520 -150 {}
N 520 -90 520 -30 {}
N 520 -60 570 -60 {}
N 630 -60 650 -60 {}
N 650 -60 650 60 {}
N 650 60 460 60 {}
N 460 60 460 0 {}
N 460 0 480 0 {}
N 600 -100 600 -130 {}
N 520 -230 520 -250 {}
N 520 30 520 50 {}
N 820 -170 820 -30 {}
N 820 30 820 70 {}
N 820 -100 1020 -100 {}
N 1020 -100 1020 -30 {}
N 1020 -100 1140 -100 {}
N 270 0 380 0 {}
N 380 0 380 -280 {}
N 380 -280 740 -280 {}
N 740 -280 740 0 {}
N 740 0 780 0 {}
N 380 -200 480 -200 {}
N 740 -200 780 -200 {}
N 650 60 650 100 {}
N 650 100 780 100 {}
N 980 0 950 0 {}
N 820 -230 820 -250 {}
N 820 130 820 150 {}
N 1020 30 1020 50 {}
N 1320 -170 1320 -90 {}
N 1320 -30 1320 10 {}
N 1320 -130 1420 -130 {}
N 1420 -70 1420 -50 {}
N 1280 -200 1260 -200 {}
N 1260 -200 1260 -60 {}
N 1260 -60 1280 -60 {}
N 1280 40 1250 40 {}
N 1320 -230 1320 -250 {}
N 1320 70 1320 90 {}
N 1720 -150 1720 -130 {}
N 1720 -70 1720 -30 {}
N 1820 -30 1820 -60 {}
N 1820 -60 1720 -60 {}
N 1680 -180 1660 -180 {}
N 1660 -180 1660 0 {}
N 1660 0 1680 0 {}
N 1780 0 1760 0 {}
N 1760 0 1760 70 {}
N 1760 70 1640 70 {}
N 1640 70 1640 -100 {}
N 1640 -100 1680 -100 {}
N 1720 -210 1720 -230 {}
N 1720 30 1720 50 {}
N 1820 30 1820 50 {}
N 1420 -130 1560 -130 {}
N 1560 -130 1560 -60 {}
N 1560 -60 1640 -60 {}
N 1720 -60 1880 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -100 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 100 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -50 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 50 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -100 1 0 {name=l5 lab=VDD}
C {lab_pin.sym} 270 100 3 0 {name=l6 lab=VSS}
C {lab_pin.sym} 270 -50 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 270 50 0 1 {name=l8 lab=VSS}
C {iopin.sym} -120 0 0 1 {name=l9 lab=CSF}
C {lab_wire.sym} 120 0 0 0 {name=l10 lab=CSFB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MBE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 -120 0 0 {name=RB w=0.5u l=230u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 3 1 {name=MDS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 520 -160 0 1 {name=l11 lab=RBT}
C {lab_wire.sym} 540 -60 1 0 {name=l12 lab=ND}
C {lab_wire.sym} 650 20 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 600 -130 1 0 {name=l14 lab=CSFB}
C {lab_pin.sym} 520 -250 1 0 {name=l15 lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 520 50 3 0 {name=l17 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 600 -60 3 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MUP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSW l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MR l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 820 50 0 0 {name=l20 lab=X}
C {iopin.sym} 1140 -100 0 0 {name=l21 lab=CS}
C {lab_wire.sym} 380 -100 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 950 0 0 0 {name=l23 lab=HOLD}
C {lab_pin.sym} 820 -250 1 0 {name=l24 lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 150 3 0 {name=l26 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 50 3 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MTP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 0 {name=MTS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=MTD l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 -100 0 0 {name=CTD model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -50 3 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1260 -130 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 1250 40 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 1320 -250 1 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1320 -200 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1320 90 3 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1320 40 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1320 -60 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -180 0 0 {name=MHP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MHP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MHN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MHN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 1 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1720 50 3 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1820 50 3 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1720 -180 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1720 -100 0 1 {name=l45 lab=VDD}
C {lab_wire.sym} 1500 -130 1 0 {name=l46 lab=TD}
C {lab_pin.sym} 1660 -180 0 0 {name=l47 lab=CSFB}
C {lab_pin.sym} 1880 -60 0 1 {name=l48 lab=HOLD}
C {iopin.sym} -120 -300 0 1 {name=l49 lab=VDD}
C {iopin.sym} -120 -270 0 1 {name=l50 lab=VSS}
