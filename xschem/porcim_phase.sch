v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resets the pulse before the next rise} -100 160 0 0 0.2 0.2 {}
T {long l: slow fall sets the pulse width} -100 260 0 0 0.2 0.2 {}
T {set stack, overrides mplatch} 220 0 0 0 0.2 0.2 {}
T {weak, so the set stack wins} 200 -150 0 0 0.2 0.2 {}
T {long l: trips low on the slow line end} 600 -170 0 0 0.2 0.2 {}
T {holds the run} 620 180 0 0 0.2 0.2 {}
T {drives most of the block} 760 -80 0 0 0.2 0.2 {}
T {on resistance well below the line, slow recharge} 840 -160 0 0 0.2 0.2 {}
T {compute 9.2 ns at ss and 7.9 ns at ff from the cs rise, 16 segments of 35 um} 1060 200 0 0 0.2 0.2 {}
T {resets the line end between runs} 1170 -170 0 0 0.2 0.2 {}
T {small} 1670 -90 0 0 0.2 0.2 {}
T {wlp rise 1.25 ns after the clk rise at ff, 2 segments of 42.5 um} 1680 200 0 0 0.2 0.2 {}
T {wlp start timer} 1820 140 0 0 0.2 0.2 {}
T {weak, trips low on the slow ramp} 1920 -190 0 0 0.2 0.2 {}
T {start slicer} 1940 150 0 0 0.2 0.2 {}
T {feedback, one clean edge from the slow ramp} 2140 -190 0 0 0.2 0.2 {}
T {cuts the feedback at the run end, so mnstart resets write_on without a fight} 2240 -310 0 0 0.2 0.2 {}
T {small} 2300 -80 0 0 0.2 0.2 {}
T {wlp width, about 1.6 ns at ss, 3 segments of 30 um} 2400 200 0 0 0.2 0.2 {}
T {wlp width timer} 2540 140 0 0 0.2 0.2 {}
T {drives the wlp buffer} 2870 -90 0 0 0.2 0.2 {}
T {wlp drives 16 row drivers} 3020 -80 0 0 0.2 0.2 {}
T {wide: arm_b rises at once on the clear} 3570 -150 0 0 0.2 0.2 {}
T {weak, so the detector clears it} 3660 -80 0 0 0.2 0.2 {}
T {small} 3660 20 0 0 0.2 0.2 {}
T {l 0.5 um, wide: outruns the keeper at ss, cold} 3820 120 0 0 0.2 0.2 {}
T {fast fall after the trip, slow rise keeps the sh gap} 3200 340 0 0 0.2 0.2 {}
T {one gdrv input} 4130 410 0 0 0.2 0.2 {}
T {one gdrv input} 4150 380 0 0 0.2 0.2 {}
T {l 0.5 um: cs rises 0.35 ns after rstl at ff} 4050 550 0 0 0.2 0.2 {}
T {slow fall} 4050 630 0 0 0.2 0.2 {}
T {wide: sh rises 10 to 90 % in 0.6 ns at ss} 4130 850 0 0 0.2 0.2 {}
T {wide, on the delayed rstl} 4050 930 0 0 0.2 0.2 {}
T {holds sh low until rstl_late falls} 4130 1100 0 0 0.2 0.2 {}
T {fast sh fall at the clk rise} 4150 1120 0 0 0.2 0.2 {}
T {cmpclk 1.55 ns after the sh rise at ss, 85 c, 8 segments of 32.5 um} 3940 1700 0 0 0.2 0.2 {}
T {small, one inverter load on share_end} 4370 1350 0 0 0.2 0.2 {}
T {small} 4290 1430 0 0 0.2 0.2 {}
T {holds cmpclk low while rstl is high} 4370 1600 0 0 0.2 0.2 {}
T {cmpclk fall at the clk rise} 4390 1620 0 0 0.2 0.2 {}
T {off during the run, wide for the tail} 4600 -220 0 0 0.2 0.2 {}
T {off once tripped, wide for the tail} 4600 -130 0 0 0.2 0.2 {}
T {off while cs is high} 4600 -40 0 0 0.2 0.2 {}
T {tail current, about 30 ua peak at tt} 4840 90 0 0 0.2 0.2 {}
T {6 um2 pair for the five sigma window} 4280 140 0 0 0.2 0.2 {}
T {matches mppaira} 4960 170 0 0 0.2 0.2 {}
T {mirror output, matches mnmira} 4340 390 0 0 0.2 0.2 {}
T {mirror input, 3 um2 for match} 4920 340 0 0 0.2 0.2 {}
T {holds the output low during the run} 4260 420 0 0 0.2 0.2 {}
T {ref about 80 mv at tt and 70 mv at ss with ckeep} 4900 -60 0 0 0.2 0.2 {}
T {ref about 80 mv at tt and 70 mv at ss with ckick} 5160 220 0 0 0.2 0.2 {}
T {clears the reference during the run} 5320 80 0 0 0.2 0.2 {}
T {holds the arm while cs is high} 3250 480 0 0 0.2 0.2 {}
T {rstl delay, small} 3480 870 0 0 0.2 0.2 {}
T {long l: sh gap 0.2 ns or more at ff} 3660 1150 0 0 0.2 0.2 {}
T {small} 4680 1380 0 0 0.2 0.2 {}
T {cmpclk drives 20 ff with a sharp edge} 4920 1380 0 0 0.2 0.2 {}
N 170 220 170 260 {}
N 130 190 110 190 {}
N 110 190 110 290 {}
N 110 290 130 290 {}
N 170 160 170 140 {}
N 170 320 170 340 {}
N -60 60 380 60 {}
N 60 60 60 240 {}
N 60 240 110 240 {}
N 170 240 300 240 {}
N 300 240 300 140 {}
N 300 140 380 140 {}
N 420 90 420 110 {}
N 420 170 420 190 {}
N 420 -30 420 30 {}
N 580 -30 580 30 {}
N 580 90 580 110 {}
N 420 0 560 0 {}
N 560 0 580 0 {}
N 420 -90 420 -110 {}
N 580 -90 580 -110 {}
N 580 170 580 190 {}
N 740 -20 740 20 {}
N 700 -50 680 -50 {}
N 680 -50 680 50 {}
N 680 50 700 50 {}
N 740 -80 740 -100 {}
N 740 80 740 100 {}
N 580 0 680 0 {}
N 740 0 880 0 {}
N 980 -20 980 20 {}
N 940 -50 920 -50 {}
N 920 -50 920 50 {}
N 920 50 940 50 {}
N 980 -80 980 -100 {}
N 980 80 980 100 {}
N 880 0 920 0 {}
N 1090 150 1090 110 {bus=true}
N 1150 150 1150 110 {bus=true}
N 980 0 1090 0 {}
N 1150 0 1250 0 {}
N 1250 0 1250 -30 {}
N 1250 0 1320 0 {}
N 1250 -90 1250 -110 {}
N 1520 -30 1520 10 {}
N 1620 -30 1620 0 {}
N 1620 0 1520 0 {}
N 1520 70 1520 90 {}
N 1480 -60 1460 -60 {}
N 1460 -60 1460 40 {}
N 1460 40 1480 40 {}
N 1580 -60 1560 -60 {}
N 1560 -60 1560 -120 {}
N 1560 -120 1440 -120 {}
N 1440 -120 1440 120 {}
N 1440 120 1480 120 {}
N 1520 -90 1520 -110 {}
N 1620 -90 1620 -110 {}
N 1520 150 1520 170 {}
N 1380 40 1440 40 {}
N 1710 150 1710 110 {bus=true}
N 1770 150 1770 110 {bus=true}
N 1620 0 1710 0 {}
N 1770 0 1840 0 {}
N 1840 0 1840 30 {}
N 1840 90 1840 110 {}
N 1840 0 1920 0 {}
N 1920 0 1920 60 {}
N 1920 60 1960 60 {}
N 1660 0 1660 -150 {}
N 1660 -150 1940 -150 {}
N 1940 -150 1940 -60 {}
N 1940 -60 1960 -60 {}
N 2000 -30 2000 30 {}
N 2000 -90 2000 -110 {}
N 2000 90 2000 110 {}
N 2120 -30 2120 0 {}
N 2120 -90 2120 -110 {}
N 2220 -270 2220 -250 {}
N 2180 -300 2160 -300 {}
N 2220 -330 2220 -350 {}
N 2280 -20 2280 20 {}
N 2240 -50 2220 -50 {}
N 2220 -50 2220 50 {}
N 2220 50 2240 50 {}
N 2280 -80 2280 -100 {}
N 2280 80 2280 100 {}
N 2000 0 2220 0 {}
N 2280 0 2340 0 {}
N 2340 0 2340 -170 {}
N 2340 -170 2060 -170 {}
N 2060 -170 2060 -60 {}
N 2060 -60 2080 -60 {}
N 2430 150 2430 110 {bus=true}
N 2490 150 2490 110 {bus=true}
N 2340 0 2430 0 {}
N 2490 0 2560 0 {}
N 2560 0 2560 30 {}
N 2560 90 2560 110 {}
N 2720 -30 2720 10 {}
N 2820 -30 2820 0 {}
N 2820 0 2720 0 {}
N 2720 70 2720 90 {}
N 2680 -60 2660 -60 {}
N 2660 -60 2660 40 {}
N 2660 40 2680 40 {}
N 2780 -60 2760 -60 {}
N 2760 -60 2760 -120 {}
N 2760 -120 2640 -120 {}
N 2640 -120 2640 120 {}
N 2640 120 2680 120 {}
N 2720 -90 2720 -110 {}
N 2820 -90 2820 -110 {}
N 2720 150 2720 170 {}
N 2560 0 2620 0 {}
N 2620 0 2620 40 {}
N 2620 40 2640 40 {}
N 3000 -20 3000 20 {}
N 2960 -50 2940 -50 {}
N 2940 -50 2940 50 {}
N 2940 50 2960 50 {}
N 3000 -80 3000 -100 {}
N 3000 80 3000 100 {}
N 2820 0 2940 0 {}
N 3000 0 3080 0 {}
N 3420 -90 3420 -70 {}
N 3420 -10 3420 30 {}
N 3520 30 3520 0 {}
N 3520 0 3420 0 {}
N 3380 -120 3360 -120 {}
N 3360 -120 3360 60 {}
N 3360 60 3380 60 {}
N 3480 60 3460 60 {}
N 3460 60 3460 130 {}
N 3460 130 3340 130 {}
N 3340 130 3340 -40 {}
N 3340 -40 3380 -40 {}
N 3420 -150 3420 -170 {}
N 3420 90 3420 110 {}
N 3520 90 3520 110 {}
N 3620 -20 3620 20 {}
N 3580 -50 3560 -50 {}
N 3560 -50 3560 50 {}
N 3560 50 3580 50 {}
N 3620 -80 3620 -100 {}
N 3620 80 3620 100 {}
N 3520 0 3560 0 {}
N 3620 0 3680 0 {}
N 3680 0 3680 240 {}
N 3680 240 3320 240 {}
N 3320 240 3320 100 {}
N 3320 100 3340 100 {}
N 3680 0 3780 0 {}
N 3780 0 3780 30 {}
N 3780 90 3780 110 {}
N 3540 0 3540 500 {}
N 3480 390 3480 380 {}
N 3480 380 3540 380 {}
N 3480 450 3480 470 {}
N 3620 480 3620 520 {}
N 3580 450 3560 450 {}
N 3560 450 3560 550 {}
N 3560 550 3580 550 {}
N 3620 420 3620 400 {}
N 3620 580 3620 600 {}
N 3540 500 3560 500 {}
N 3620 500 3860 500 {}
N 3980 470 3980 510 {}
N 4080 470 4080 500 {}
N 4080 500 3980 500 {}
N 3980 570 3980 590 {}
N 3940 440 3920 440 {}
N 3920 440 3920 540 {}
N 3920 540 3940 540 {}
N 4040 440 4020 440 {}
N 4020 440 4020 380 {}
N 4020 380 3900 380 {}
N 3900 380 3900 620 {}
N 3900 620 3940 620 {}
N 3980 410 3980 390 {}
N 4080 410 4080 390 {}
N 3980 650 3980 670 {}
N 3860 500 3920 500 {}
N 4080 500 4200 500 {}
N 3980 910 3980 930 {}
N 3980 990 3980 1030 {}
N 4080 1030 4080 1000 {}
N 4080 1000 3980 1000 {}
N 3940 960 3920 960 {}
N 3920 960 3920 1060 {}
N 3920 1060 3940 1060 {}
N 4040 1060 4020 1060 {}
N 4020 1060 4020 1130 {}
N 4020 1130 3900 1130 {}
N 3900 1130 3900 880 {}
N 3900 880 3940 880 {}
N 3980 850 3980 830 {}
N 3980 1090 3980 1110 {}
N 4080 1090 4080 1110 {}
N 3860 500 3860 1000 {}
N 3880 1000 3920 1000 {}
N 3620 980 3620 1020 {}
N 3580 950 3560 950 {}
N 3560 950 3560 1050 {}
N 3560 1050 3580 1050 {}
N 3540 1000 3560 1000 {}
N 3620 920 3620 900 {}
N 3620 1080 3620 1100 {}
N 3620 1000 3700 1000 {}
N 3720 950 3700 950 {}
N 3700 950 3700 1050 {}
N 3700 1050 3720 1050 {}
N 3760 980 3760 1020 {}
N 3760 920 3760 900 {}
N 3760 1080 3760 1100 {}
N 3760 1000 3800 1000 {}
N 4080 1000 4200 1000 {}
N 3970 1650 3970 1610 {bus=true}
N 4030 1650 4030 1610 {bus=true}
N 3860 1000 3860 1500 {}
N 3860 1500 3970 1500 {}
N 4220 1410 4220 1430 {}
N 4220 1490 4220 1530 {}
N 4320 1530 4320 1500 {}
N 4320 1500 4220 1500 {}
N 4180 1460 4160 1460 {}
N 4160 1460 4160 1560 {}
N 4160 1560 4180 1560 {}
N 4280 1560 4260 1560 {}
N 4260 1560 4260 1630 {}
N 4260 1630 4140 1630 {}
N 4140 1630 4140 1380 {}
N 4140 1380 4180 1380 {}
N 4220 1350 4220 1330 {}
N 4220 1590 4220 1610 {}
N 4320 1590 4320 1610 {}
N 4030 1500 4160 1500 {}
N 4320 1500 4700 1500 {}
N 4720 1450 4700 1450 {}
N 4700 1450 4700 1550 {}
N 4700 1550 4720 1550 {}
N 4760 1480 4760 1520 {}
N 4760 1420 4760 1400 {}
N 4760 1580 4760 1600 {}
N 4760 1500 4840 1500 {}
N 4860 1450 4840 1450 {}
N 4840 1450 4840 1550 {}
N 4840 1550 4860 1550 {}
N 4900 1480 4900 1520 {}
N 4900 1420 4900 1400 {}
N 4900 1580 4900 1600 {}
N 4900 1500 4980 1500 {}
N 4820 -170 4820 -140 {}
N 4820 -80 4820 -50 {}
N 4820 -230 4820 -250 {}
N 4820 10 4820 40 {}
N 4820 100 4820 130 {}
N 4820 130 4720 130 {}
N 4720 130 4720 160 {}
N 4820 130 4880 130 {}
N 4880 130 4880 160 {}
N 4680 190 4620 190 {}
N 4720 220 4720 290 {}
N 4880 220 4880 290 {}
N 4760 320 4840 320 {}
N 4880 250 4800 250 {}
N 4800 250 4800 320 {}
N 4880 350 4880 370 {}
N 4720 350 4720 370 {}
N 4720 250 4580 250 {}
N 4580 250 4580 290 {}
N 4580 350 4580 370 {}
N 4920 190 4960 190 {}
N 4960 190 4960 100 {}
N 4960 100 5140 100 {}
N 5140 30 5140 150 {}
N 5140 210 5140 240 {}
N 5140 -30 5140 -60 {}
N 5140 60 5240 60 {}
N 5240 60 5240 70 {}
N 5240 130 5240 150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 190 0 0 {name=MPSLOW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 290 0 0 {name=MNSLOW l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 140 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} 170 340 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 170 190 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 170 290 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNSETA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=MNSETB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -60 60 0 1 {name=l5 lab=CLK}
C {lab_wire.sym} 240 240 1 0 {name=l6 lab=clk_late_b}
C {lab_pin.sym} 420 190 3 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 420 140 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPLATCH l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -60 0 0 {name=MPEND l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=MNHOLDA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 0 {name=MNHOLDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 480 0 1 0 {name=l10 lab=run_b}
C {lab_pin.sym} 420 -110 1 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 580 -110 1 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -60 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 580 190 3 0 {name=l15 lab=VSS}
C {lab_pin.sym} 580 60 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 580 140 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 380 -60 0 0 {name=l18 lab=run}
C {lab_pin.sym} 540 -60 0 0 {name=l19 lab=line_end}
C {lab_pin.sym} 540 60 0 0 {name=l20 lab=run}
C {lab_pin.sym} 540 140 0 0 {name=l21 lab=line_end}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -50 0 0 {name=MPRUN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 50 0 0 {name=MNRUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -100 1 0 {name=l22 lab=VDD}
C {lab_pin.sym} 740 100 3 0 {name=l23 lab=VSS}
C {lab_pin.sym} 740 -50 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 740 50 0 1 {name=l25 lab=VSS}
C {lab_wire.sym} 820 0 1 0 {name=l26 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -50 0 0 {name=MPLINE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 50 0 0 {name=MNLINE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 1 0 {name=l27 lab=VDD}
C {lab_pin.sym} 980 100 3 0 {name=l28 lab=VSS}
C {lab_pin.sym} 980 -50 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 980 50 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 1120 150 3 0 {name=RLINE[15:0] w=0.5e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1090 110 1 0 {name=l31 lab=line,rline_seg[14:0]}
C {lab_pin.sym} 1150 110 1 0 {name=l32 lab=rline_seg[14:0],line_end}
C {lab_pin.sym} 1090 0 1 0 {name=l33 lab=line}
C {lab_pin.sym} 1150 0 1 0 {name=l34 lab=line_end}
C {lab_wire.sym} 1040 0 3 0 {name=l35 lab=line}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 -60 0 0 {name=MPRESET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l36 lab=line_end}
C {lab_pin.sym} 1210 -60 0 0 {name=l37 lab=run}
C {lab_pin.sym} 1250 -110 1 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1250 -60 0 1 {name=l39 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPWRITEA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -60 0 0 {name=MPWRITEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=MNWRITEA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MNWRITEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 1 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1520 -60 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1620 -110 1 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1620 -60 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1520 170 3 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1520 40 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1520 120 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1460 -60 0 0 {name=l47 lab=run}
C {iopin.sym} 1380 40 0 1 {name=l48 lab=WEN}
C {sg13g2_pr/rppd.sym} 1740 150 3 0 {name=RSTART[1:0] w=0.5e-6 l=42.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1710 110 1 0 {name=l49 lab=write_gate,rstart_seg[0:0]}
C {lab_pin.sym} 1770 110 1 0 {name=l50 lab=rstart_seg[0:0],write_start}
C {lab_pin.sym} 1710 0 1 0 {name=l51 lab=write_gate}
C {lab_pin.sym} 1770 0 1 0 {name=l52 lab=write_start}
C {lab_wire.sym} 1660 0 3 0 {name=l53 lab=write_gate}
C {sg13g2_pr/cap_cmim.sym} 1840 60 0 0 {name=CSTART model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1800 0 3 0 {name=l54 lab=write_start}
C {lab_pin.sym} 1840 110 3 0 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -60 0 0 {name=MPSTART l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 60 0 0 {name=MNSTART l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -110 1 0 {name=l56 lab=VDD}
C {lab_pin.sym} 2000 110 3 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2000 -60 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2000 60 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -60 0 0 {name=MPSNAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -110 1 0 {name=l60 lab=snap_supply}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MPSNAPEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -300 0 0 {name=l300 lab=write_gate}
C {lab_pin.sym} 2220 -350 1 0 {name=l301 lab=VDD}
C {lab_pin.sym} 2220 -300 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 2220 -250 3 0 {name=l303 lab=snap_supply}
C {lab_pin.sym} 2120 -60 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -50 0 0 {name=MPWRITEON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 50 0 0 {name=MNWRITEON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -100 1 0 {name=l62 lab=VDD}
C {lab_pin.sym} 2280 100 3 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2280 -50 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 2280 50 0 1 {name=l65 lab=VSS}
C {lab_wire.sym} 2160 0 3 0 {name=l66 lab=write_on}
C {sg13g2_pr/rppd.sym} 2460 150 3 0 {name=RSTOP[2:0] w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2430 110 1 0 {name=l67 lab=write_on_b,rstop_seg[1:0]}
C {lab_pin.sym} 2490 110 1 0 {name=l68 lab=rstop_seg[1:0],write_stop}
C {lab_pin.sym} 2430 0 1 0 {name=l69 lab=write_on_b}
C {lab_pin.sym} 2490 0 1 0 {name=l70 lab=write_stop}
C {lab_wire.sym} 2400 0 3 0 {name=l71 lab=write_on_b}
C {sg13g2_pr/cap_cmim.sym} 2560 60 0 0 {name=CSTOP model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 110 3 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -60 0 0 {name=MPWLPGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -60 0 0 {name=MPWLPGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 40 0 0 {name=MNWLPGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 120 0 0 {name=MNWLPGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -110 1 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2720 -60 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2820 -110 1 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2820 -60 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 2720 170 3 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2720 40 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2720 120 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2660 -60 0 0 {name=l80 lab=write_on}
C {lab_wire.sym} 2600 0 3 0 {name=l81 lab=write_stop}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -50 0 0 {name=MPWLP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 50 0 0 {name=MNWLP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 -100 1 0 {name=l82 lab=VDD}
C {lab_pin.sym} 3000 100 3 0 {name=l83 lab=VSS}
C {lab_pin.sym} 3000 -50 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 3000 50 0 1 {name=l85 lab=VSS}
C {lab_wire.sym} 2880 0 3 0 {name=l86 lab=wlp_n}
C {iopin.sym} 3080 0 0 0 {name=l87 lab=WLP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -120 0 0 {name=MPARMA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -40 0 0 {name=MPARMB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 60 0 0 {name=MNARMA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 60 0 0 {name=MNARMB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -170 1 0 {name=l88 lab=VDD}
C {lab_pin.sym} 3420 110 3 0 {name=l89 lab=VSS}
C {lab_pin.sym} 3420 60 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 3520 110 3 0 {name=l91 lab=VSS}
C {lab_pin.sym} 3520 60 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 3420 -120 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 3420 -40 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 3360 -120 0 0 {name=l95 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -50 0 0 {name=MPKEEP l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 50 0 0 {name=MNKEEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -100 1 0 {name=l96 lab=VDD}
C {lab_pin.sym} 3620 100 3 0 {name=l97 lab=VSS}
C {lab_pin.sym} 3620 -50 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 3620 50 0 1 {name=l99 lab=VSS}
C {lab_wire.sym} 3680 120 0 1 {name=l100 lab=arm}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 60 0 0 {name=MNCLEAR l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 60 0 0 {name=l101 lab=det_out}
C {lab_pin.sym} 3780 110 3 0 {name=l102 lab=VSS}
C {lab_pin.sym} 3780 60 0 1 {name=l103 lab=VSS}
C {lab_wire.sym} 3540 300 0 0 {name=l104 lab=arm_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 420 0 0 {name=MNARMCS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 420 0 0 {name=l192 lab=CS}
C {lab_pin.sym} 3480 420 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 3480 470 3 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 450 0 0 {name=MPRSTL l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 550 0 0 {name=MNRSTL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 400 1 0 {name=l105 lab=VDD}
C {lab_pin.sym} 3620 600 3 0 {name=l106 lab=VSS}
C {lab_pin.sym} 3620 450 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 3620 550 0 1 {name=l108 lab=VSS}
C {iopin.sym} 3860 500 3 0 {name=l109 lab=RSTL}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 440 0 0 {name=MPCSFA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 440 0 0 {name=MPCSFB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 540 0 0 {name=MNCSFA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 620 0 0 {name=MNCSFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 390 1 0 {name=l110 lab=VDD}
C {lab_pin.sym} 3980 440 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 4080 390 1 0 {name=l112 lab=VDD}
C {lab_pin.sym} 4080 440 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 3980 670 3 0 {name=l114 lab=VSS}
C {lab_pin.sym} 3980 540 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3980 620 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 3900 380 0 0 {name=l117 lab=run}
C {iopin.sym} 4200 500 0 0 {name=l118 lab=CSF}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 880 0 0 {name=MPSHA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 960 0 0 {name=MPSHB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 1060 0 0 {name=MNSHA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 1060 0 0 {name=MNSHB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 830 1 0 {name=l119 lab=VDD}
C {lab_pin.sym} 3980 1110 3 0 {name=l120 lab=VSS}
C {lab_pin.sym} 3980 1060 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 4080 1110 3 0 {name=l122 lab=VSS}
C {lab_pin.sym} 4080 1060 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3980 880 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 3980 960 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 3900 1060 0 0 {name=l126 lab=run}
C {iopin.sym} 4200 1000 0 0 {name=l127 lab=SH}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 950 0 0 {name=MPDELAYA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1050 0 0 {name=MNDELAYA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 1000 0 0 {name=l170 lab=RSTL}
C {lab_pin.sym} 3620 900 1 0 {name=l171 lab=VDD}
C {lab_pin.sym} 3620 950 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 3620 1050 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 3620 1100 3 0 {name=l174 lab=VSS}
C {lab_wire.sym} 3670 1000 1 0 {name=l175 lab=rstl_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 950 0 0 {name=MPDELAYB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 1050 0 0 {name=MNDELAYB l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 900 1 0 {name=l176 lab=VDD}
C {lab_pin.sym} 3760 950 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 3760 1050 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 3760 1100 3 0 {name=l179 lab=VSS}
C {lab_pin.sym} 3800 1000 0 1 {name=l180 lab=rstl_late}
C {lab_pin.sym} 3880 1000 0 0 {name=l181 lab=rstl_late}
C {sg13g2_pr/rppd.sym} 4000 1650 3 0 {name=RSHARE[7:0] w=0.5e-6 l=32.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3970 1610 1 0 {name=l128 lab=RSTL,rshare_seg[6:0]}
C {lab_pin.sym} 4030 1610 1 0 {name=l129 lab=rshare_seg[6:0],share_end}
C {lab_pin.sym} 3970 1500 1 0 {name=l130 lab=RSTL}
C {lab_pin.sym} 4030 1500 1 0 {name=l131 lab=share_end}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1380 0 0 {name=MPCMPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1460 0 0 {name=MPCMPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1560 0 0 {name=MNCMPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1560 0 0 {name=MNCMPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1330 1 0 {name=l132 lab=VDD}
C {lab_pin.sym} 4220 1610 3 0 {name=l133 lab=VSS}
C {lab_pin.sym} 4220 1560 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 4320 1610 3 0 {name=l135 lab=VSS}
C {lab_pin.sym} 4320 1560 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 4220 1380 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 4220 1460 0 1 {name=l138 lab=VDD}
C {lab_wire.sym} 4080 1500 3 0 {name=l139 lab=share_end}
C {lab_pin.sym} 4140 1560 0 0 {name=l140 lab=run}
C {iopin.sym} 4980 1500 0 0 {name=l141 lab=CMPCLK}
C {lab_wire.sym} 4560 1500 1 0 {name=l182 lab=cmpclk_early}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 1450 0 0 {name=MPCMPINV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 1550 0 0 {name=MNCMPINV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 1400 1 0 {name=l183 lab=VDD}
C {lab_pin.sym} 4760 1450 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 4760 1550 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 4760 1600 3 0 {name=l186 lab=VSS}
C {lab_wire.sym} 4810 1500 1 0 {name=l187 lab=cmpclk_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 1450 0 0 {name=MPCMPCLK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 1550 0 0 {name=MNCMPCLK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4900 1400 1 0 {name=l188 lab=VDD}
C {lab_pin.sym} 4900 1450 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 4900 1550 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 4900 1600 3 0 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -200 0 0 {name=MPDETRUN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -110 0 0 {name=MPDETARM l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -20 0 0 {name=MPDETCS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -250 1 0 {name=l142 lab=VDD}
C {lab_pin.sym} 4820 -200 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 4820 -110 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 4820 -20 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 4780 -200 0 0 {name=l146 lab=run}
C {lab_pin.sym} 4780 -110 0 0 {name=l147 lab=arm_b}
C {lab_pin.sym} 4780 -20 0 0 {name=l148 lab=CS}
C {sg13g2_pr/rppd.sym} 4820 70 0 0 {name=RTAIL w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 190 0 0 {name=MPPAIRA l=0.5u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 190 0 1 {name=MPPAIRB l=0.5u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 4820 120 0 1 {name=l149 lab=det_tail}
C {lab_pin.sym} 4720 190 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 4880 190 0 0 {name=l151 lab=VDD}
C {iopin.sym} 4620 190 0 1 {name=l152 lab=CS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 320 0 1 {name=MNMIRB l=1.0u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4860 320 0 0 {name=MNMIRA l=1.0u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4840 250 1 0 {name=l153 lab=det_mirror}
C {lab_pin.sym} 4880 370 3 0 {name=l154 lab=VSS}
C {lab_pin.sym} 4720 370 3 0 {name=l155 lab=VSS}
C {lab_pin.sym} 4720 320 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 4880 320 0 1 {name=l157 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 320 0 0 {name=MNIDLE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4650 250 1 0 {name=l158 lab=det_out}
C {lab_pin.sym} 4540 320 0 0 {name=l159 lab=run}
C {lab_pin.sym} 4580 370 3 0 {name=l160 lab=VSS}
C {lab_pin.sym} 4580 320 0 1 {name=l161 lab=VSS}
C {lab_wire.sym} 5060 100 1 0 {name=l162 lab=det_ref}
C {sg13g2_pr/cap_cmim.sym} 5140 0 0 0 {name=CKICK model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5140 180 0 0 {name=CKEEP model=cap_cmim w=12.0e-6 l=12.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5140 240 3 0 {name=l163 lab=VSS}
C {lab_pin.sym} 5140 -60 1 0 {name=l164 lab=line}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 100 0 1 {name=MNREF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 100 0 1 {name=l165 lab=run}
C {lab_pin.sym} 5240 150 3 0 {name=l166 lab=VSS}
C {lab_pin.sym} 5240 100 0 0 {name=l167 lab=VSS}
C {iopin.sym} -60 -300 0 1 {name=l168 lab=VDD}
C {iopin.sym} -60 -270 0 1 {name=l169 lab=VSS}
