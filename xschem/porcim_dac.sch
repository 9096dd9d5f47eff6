v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {160 ohm units, 10.3 kohm in all: 44 ua of string current, settles by cmpclk} 40 -120 0 0 0.2 0.2 {}
T {taps up to 0.33 v: short, small gates on the sel lines} 240 100 0 0 0.2 0.2 {}
T {top taps: w 3u l 0.35u passes 0.45 v at ss} 240 -200 0 0 0.2 0.2 {}
T {w 8u, junctions sit on the slow units node} 540 160 0 0 0.2 0.2 {}
T {with the mb junctions, the line's 16 units} 680 250 0 0 0.2 0.2 {}
T {the line's share switches, on} 1080 120 0 0 0.2 0.2 {}
T {the end dummies' share switches, off} 1060 410 0 0 0.2 0.2 {}
T {the line reset switch, off} 1280 440 0 0 0.2 0.2 {}
T {43 ff: the extracted line wiring and its 21 ff trim} 1480 380 0 0 0.2 0.2 {}
T {the sh driver's pull-up, on} 1760 0 0 0 0.2 0.2 {}
T {the sh wire, 22 ff} 1740 220 0 0 0.2 0.2 {}
T {code inverters: min size, light load} 60 620 0 0 0.2 0.2 {}
T {decoder nand3: n 0.45u for the stack of 3, p 0.3u} 340 510 0 0 0.2 0.2 {}
T {sel drivers: 8 switch gates, 60 ff} 900 610 0 0 0.2 0.2 {}
T {decoder nand3: n 0.45u for the stack of 3, p 0.3u} 1140 510 0 0 0.2 0.2 {}
T {grp drivers: one switch gate} 1700 610 0 0 0.2 0.2 {}
N 0 -30 0 -80 {bus=true}
N -120 -140 -60 -140 {}
N 0 30 0 100 {bus=true}
N 0 100 220 100 {bus=true}
N 320 -80 320 -30 {bus=true}
N 320 -380 320 -330 {bus=true}
N 280 -300 240 -300 {}
N 320 -270 320 -220 {bus=true}
N 280 0 240 0 {}
N 320 30 320 80 {bus=true}
N 620 -30 620 -80 {bus=true}
N 580 0 540 0 {}
N 620 30 620 100 {}
N 620 100 1000 100 {}
N 800 100 800 130 {}
N 800 190 800 220 {}
N 1000 100 1000 130 {}
N 1000 190 1000 260 {}
N 1000 260 1600 260 {}
N 1200 290 1200 260 {}
N 1200 350 1200 370 {}
N 1340 290 1340 260 {}
N 1340 350 1340 370 {}
N 1460 290 1460 260 {}
N 1460 350 1460 370 {}
N 1720 90 1720 140 {}
N 1720 200 1720 220 {}
N 1720 30 1720 10 {}
N 20 680 20 720 {}
N -20 650 -40 650 {}
N -40 650 -40 750 {}
N -40 750 -20 750 {}
N 20 620 20 600 {}
N 20 780 20 800 {}
N -160 700 -40 700 {}
N 20 700 120 700 {}
N 420 600 420 580 {}
N 380 630 360 630 {}
N 420 660 420 690 {}
N 540 600 540 580 {}
N 500 630 480 630 {}
N 540 660 540 690 {}
N 660 600 660 580 {}
N 620 630 600 630 {}
N 660 660 660 690 {}
N 420 690 760 690 {}
N 380 740 360 740 {}
N 380 840 360 840 {}
N 380 940 360 940 {}
N 420 690 420 710 {}
N 420 770 420 810 {}
N 420 870 420 910 {}
N 420 970 420 990 {}
N 860 670 860 710 {}
N 820 640 800 640 {}
N 800 640 800 740 {}
N 800 740 820 740 {}
N 860 610 860 590 {}
N 860 770 860 790 {}
N 760 690 800 690 {}
N 860 690 960 690 {}
N 1220 600 1220 580 {}
N 1180 630 1160 630 {}
N 1220 660 1220 690 {}
N 1340 600 1340 580 {}
N 1300 630 1280 630 {}
N 1340 660 1340 690 {}
N 1460 600 1460 580 {}
N 1420 630 1400 630 {}
N 1460 660 1460 690 {}
N 1220 690 1560 690 {}
N 1180 740 1160 740 {}
N 1180 840 1160 840 {}
N 1180 940 1160 940 {}
N 1220 690 1220 710 {}
N 1220 770 1220 810 {}
N 1220 870 1220 910 {}
N 1220 970 1220 990 {}
N 1660 670 1660 710 {}
N 1620 640 1600 640 {}
N 1600 640 1600 740 {}
N 1600 740 1620 740 {}
N 1660 610 1660 590 {}
N 1660 770 1660 790 {}
N 1560 690 1600 690 {}
N 1660 690 1760 690 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R[63:0] w=4u l=2.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -80 1 0 {name=l1 lab=vref,tap[63:1]}
C {iopin.sym} -120 -140 0 1 {name=l2 lab=vref}
C {lab_pin.sym} -60 -140 0 1 {name=l3 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA[47:0] l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 1 0 {name=l90 lab=tap[47:1],VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MA[63:48] l=0.35u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -380 1 0 {name=l91 lab=tap[63:48]}
C {lab_pin.sym} 240 -300 0 0 {name=l92 lab=2*sel[7:0]}
C {lab_pin.sym} 320 -220 3 0 {name=l93 lab=bus[7:6]*8}
C {lab_pin.sym} 320 -300 0 1 {name=l94 lab=VSS}
C {lab_wire.sym} 110 100 1 0 {name=l4 lab=tap[63:1],VSS}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=6*sel[7:0]}
C {lab_pin.sym} 320 80 3 0 {name=l6 lab=bus[5:0]*8}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB[7:0] l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -80 1 0 {name=l8 lab=bus[7:0]}
C {lab_pin.sym} 540 0 0 0 {name=l9 lab=grp[7:0]}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=VSS}
C {lab_wire.sym} 700 100 1 0 {name=l11 lab=units}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=C[13:0] model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 220 3 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 160 2 0 {name=MS[15:0] l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 160 0 1 {name=l13 lab=share}
C {lab_pin.sym} 1000 160 0 0 {name=l14 lab=VSS}
C {iopin.sym} 1600 260 0 0 {name=l15 lab=VTH}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 320 0 0 {name=MD[1:0] l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 320 0 0 {name=MRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 320 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1200 370 3 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1200 320 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1300 320 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1340 370 3 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1340 320 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1460 320 0 0 {name=CW model=cap_cmim w=5.3u l=5.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 370 3 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 60 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1720 170 0 0 {name=CS model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_wire.sym} 1720 110 0 0 {name=l23 lab=share}
C {lab_pin.sym} 1720 220 3 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1680 60 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1720 10 1 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1720 60 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=MPI[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNI[5:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 600 1 0 {name=l28 lab=VDD}
C {lab_pin.sym} 20 800 3 0 {name=l29 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -160 700 0 0 {name=l32 lab=TH5,TH4,TH3,TH2,TH1,TH0}
C {lab_pin.sym} 120 700 0 1 {name=l33 lab=THB[5:0]}
C {iopin.sym} -300 820 0 1 {name=l34 lab=TH0}
C {iopin.sym} -300 850 0 1 {name=l35 lab=TH1}
C {iopin.sym} -300 880 0 1 {name=l36 lab=TH2}
C {iopin.sym} -300 910 0 1 {name=l37 lab=TH3}
C {iopin.sym} -300 940 0 1 {name=l38 lab=TH4}
C {iopin.sym} -300 970 0 1 {name=l39 lab=TH5}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 630 0 0 {name=MPDSEL0[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 580 1 0 {name=l40 lab=VDD}
C {lab_pin.sym} 420 630 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 360 630 0 0 {name=l42 lab=TH0,THB[0],TH0,THB[0],TH0,THB[0],TH0,THB[0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 630 0 0 {name=MPDSEL1[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 580 1 0 {name=l43 lab=VDD}
C {lab_pin.sym} 540 630 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 480 630 1 0 {name=l45 lab=TH1,TH1,THB[1],THB[1],TH1,TH1,THB[1],THB[1]}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 630 0 0 {name=MPDSEL2[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 580 1 0 {name=l46 lab=VDD}
C {lab_pin.sym} 660 630 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 600 630 1 0 {name=l48 lab=TH2,TH2,TH2,TH2,THB[2],THB[2],THB[2],THB[2]}
C {lab_wire.sym} 720 690 1 0 {name=l49 lab=selb[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 740 0 0 {name=MNDSEL0[7:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 740 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 360 740 0 0 {name=l51 lab=TH0,THB[0],TH0,THB[0],TH0,THB[0],TH0,THB[0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 0 0 {name=MNDSEL1[7:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 840 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 360 840 0 0 {name=l53 lab=TH1,TH1,THB[1],THB[1],TH1,TH1,THB[1],THB[1]}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 940 0 0 {name=MNDSEL2[7:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 940 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 360 940 0 0 {name=l55 lab=TH2,TH2,TH2,TH2,THB[2],THB[2],THB[2],THB[2]}
C {lab_wire.sym} 420 780 0 1 {name=l56 lab=dsel_m1[7:0]}
C {lab_wire.sym} 420 880 0 1 {name=l57 lab=dsel_m2[7:0]}
C {lab_pin.sym} 420 990 3 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MPOSEL[7:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 740 0 0 {name=MNOSEL[7:0] l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 590 1 0 {name=l59 lab=VDD}
C {lab_pin.sym} 860 790 3 0 {name=l60 lab=VSS}
C {lab_pin.sym} 860 640 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 860 740 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 960 690 0 1 {name=l63 lab=sel[7:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 630 0 0 {name=MPDGRP0[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 580 1 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1220 630 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1160 630 0 0 {name=l66 lab=TH3,THB[3],TH3,THB[3],TH3,THB[3],TH3,THB[3]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 630 0 0 {name=MPDGRP1[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 580 1 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1340 630 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1280 630 1 0 {name=l69 lab=TH4,TH4,THB[4],THB[4],TH4,TH4,THB[4],THB[4]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 630 0 0 {name=MPDGRP2[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 580 1 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1460 630 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1400 630 1 0 {name=l72 lab=TH5,TH5,TH5,TH5,THB[5],THB[5],THB[5],THB[5]}
C {lab_wire.sym} 1520 690 1 0 {name=l73 lab=grpb[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 740 0 0 {name=MNDGRP0[7:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 740 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1160 740 0 0 {name=l75 lab=TH3,THB[3],TH3,THB[3],TH3,THB[3],TH3,THB[3]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MNDGRP1[7:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 840 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1160 840 0 0 {name=l77 lab=TH4,TH4,THB[4],THB[4],TH4,TH4,THB[4],THB[4]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 940 0 0 {name=MNDGRP2[7:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 940 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1160 940 0 0 {name=l79 lab=TH5,TH5,TH5,TH5,THB[5],THB[5],THB[5],THB[5]}
C {lab_wire.sym} 1220 780 0 1 {name=l80 lab=dgrp_m1[7:0]}
C {lab_wire.sym} 1220 880 0 1 {name=l81 lab=dgrp_m2[7:0]}
C {lab_pin.sym} 1220 990 3 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 640 0 0 {name=MPOGRP[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 740 0 0 {name=MNOGRP[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 590 1 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1660 790 3 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1660 640 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1660 740 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1760 690 0 1 {name=l87 lab=grp[7:0]}
C {iopin.sym} -300 1040 0 1 {name=l88 lab=VDD}
C {iopin.sym} -300 1070 0 1 {name=l89 lab=VSS}
