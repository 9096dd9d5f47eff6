v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/compute.py} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=CSF}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=CS}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=CSFB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CSF}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {input buffer} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=CSFB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=CSF}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {input buffer} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l9 lab=EN}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=CSFB}
C {lab_pin.sym} 20 220 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 250 0 0 {name=l12 lab=VDD}
T {drives the pull-up and the ramp switch} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l13 lab=EN}
C {lab_pin.sym} -20 350 0 0 {name=l14 lab=CSFB}
C {lab_pin.sym} 20 380 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 350 0 0 {name=l16 lab=VSS}
T {drives the pull-up and the ramp switch} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MUP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=CS}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
T {wide: CS rises in about 0.2 ns} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MBE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 0 {name=l21 lab=RBT}
C {lab_pin.sym} 380 150 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 420 120 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 420 150 0 0 {name=l24 lab=VDD}
T {drop well below the RB drop} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=RB w=0.5u l=200u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 0 {name=l25 lab=RBT}
C {lab_pin.sym} 400 280 0 0 {name=l26 lab=ND}
T {sets the ramp current, swept by ramp_sweep} 420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l27 lab=ND}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 420 430 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l30 lab=VSS}
T {long l: mirror reference, low vdsat} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=MDS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l31 lab=ND}
C {lab_pin.sym} 380 550 0 0 {name=l32 lab=CSFB}
C {lab_pin.sym} 420 580 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 420 550 0 0 {name=l34 lab=VSS}
T {samples NB, opens at the CSF rise} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MR l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l35 lab=X}
C {lab_pin.sym} 780 400 0 0 {name=l36 lab=NB}
C {lab_pin.sym} 820 430 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l38 lab=VSS}
T {6x mirror: ramp current into CS} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MSW l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l39 lab=CS}
C {lab_pin.sym} 780 250 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 820 280 0 0 {name=l41 lab=X}
C {lab_pin.sym} 820 250 0 0 {name=l42 lab=VSS}
T {narrow: keeps the ramp rate of the RC-held design} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MTP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=TD}
C {lab_pin.sym} 1180 0 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l46 lab=VDD}
T {precharges the timer while CS is high} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MTS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l47 lab=TD}
C {lab_pin.sym} 1180 150 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 1220 180 0 0 {name=l49 lab=TX}
C {lab_pin.sym} 1220 150 0 0 {name=l50 lab=VSS}
T {starts the timer with the ramp} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MTD l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=TX}
C {lab_pin.sym} 1180 300 0 0 {name=l52 lab=NB}
C {lab_pin.sym} 1220 330 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l54 lab=VSS}
T {1/20 of MR} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 450 0 0 {name=CTD model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 420 0 0 {name=l55 lab=TD}
C {lab_pin.sym} 1200 480 0 0 {name=l56 lab=VSS}
T {hold about 1.3 ns after CS at 0.05 V, tt} 1220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MHP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l57 lab=HM}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=CSFB}
C {lab_pin.sym} 1620 -30 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l60 lab=VDD}
T {hold gate: nor of CSFB and the timer} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=MHP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 180 0 0 {name=l61 lab=HOLD}
C {lab_pin.sym} 1580 150 0 0 {name=l62 lab=TD}
C {lab_pin.sym} 1620 120 0 0 {name=l63 lab=HM}
C {lab_pin.sym} 1620 150 0 0 {name=l64 lab=VDD}
T {long l: trips low on the slow timer} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MHN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l65 lab=HOLD}
C {lab_pin.sym} 1580 300 0 0 {name=l66 lab=CSFB}
C {lab_pin.sym} 1620 330 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l68 lab=VSS}
T {releases the hold at once} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 450 0 0 {name=MHN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l69 lab=HOLD}
C {lab_pin.sym} 1580 450 0 0 {name=l70 lab=TD}
C {lab_pin.sym} 1620 480 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 450 0 0 {name=l72 lab=VSS}
T {hold gate} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l73 lab=CS}
C {lab_pin.sym} 780 0 0 0 {name=l74 lab=HOLD}
C {lab_pin.sym} 820 30 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l76 lab=VSS}
T {holds CS low after the ramp} 840 -10 0 0 0.2 0.2 {}
