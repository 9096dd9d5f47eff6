v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/leaves.py} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=WEN}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=CS}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=CSF}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=WLP}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=RSTL}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=SH}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=CMPCLK}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPSLOW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p11 lab=clk_late_b}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=p13 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=p14 lab=VDD}
T {resets the pulse before the next rise} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNSLOW l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p15 lab=clk_late_b}
C {lab_pin.sym} -20 200 0 0 {name=p16 lab=CLK}
C {lab_pin.sym} 20 230 0 0 {name=p17 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=p18 lab=VSS}
T {long l: slow fall sets the pulse width} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNSETA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p19 lab=run_b}
C {lab_pin.sym} -20 400 0 0 {name=p20 lab=CLK}
C {lab_pin.sym} 20 430 0 0 {name=p21 lab=set_stack}
C {lab_pin.sym} 20 400 0 0 {name=p22 lab=VSS}
T {set stack, overrides mplatch} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNSETB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p23 lab=set_stack}
C {lab_pin.sym} -20 600 0 0 {name=p24 lab=clk_late_b}
C {lab_pin.sym} 20 630 0 0 {name=p25 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=p26 lab=VSS}
T {set stack, overrides mplatch} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPLATCH l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=p27 lab=run_b}
C {lab_pin.sym} -20 800 0 0 {name=p28 lab=run}
C {lab_pin.sym} 20 770 0 0 {name=p29 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=p30 lab=VDD}
T {weak, so the set stack wins} 50 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPEND l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=p31 lab=run_b}
C {lab_pin.sym} -20 1000 0 0 {name=p32 lab=line_end}
C {lab_pin.sym} 20 970 0 0 {name=p33 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=p34 lab=VDD}
T {long l: trips low on the slow line end, less crowbar} 50 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNHOLDA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=p35 lab=run_b}
C {lab_pin.sym} -20 1200 0 0 {name=p36 lab=run}
C {lab_pin.sym} 20 1230 0 0 {name=p37 lab=hold_stack}
C {lab_pin.sym} 20 1200 0 0 {name=p38 lab=VSS}
T {holds the run} 50 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNHOLDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=p39 lab=hold_stack}
C {lab_pin.sym} -20 1400 0 0 {name=p40 lab=line_end}
C {lab_pin.sym} 20 1430 0 0 {name=p41 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=p42 lab=VSS}
T {holds the run} 50 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNRUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p43 lab=run}
C {lab_pin.sym} 380 0 0 0 {name=p44 lab=run_b}
C {lab_pin.sym} 420 30 0 0 {name=p45 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=p46 lab=VSS}
T {drives most of the block} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPRUN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=p47 lab=run}
C {lab_pin.sym} 380 200 0 0 {name=p48 lab=run_b}
C {lab_pin.sym} 420 170 0 0 {name=p49 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=p50 lab=VDD}
T {drives most of the block} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNLINE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=p51 lab=line}
C {lab_pin.sym} 380 400 0 0 {name=p52 lab=run}
C {lab_pin.sym} 420 430 0 0 {name=p53 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=p54 lab=VSS}
T {on resistance well below the line, slow recharge} 450 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPLINE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=p55 lab=line}
C {lab_pin.sym} 380 600 0 0 {name=p56 lab=run}
C {lab_pin.sym} 420 570 0 0 {name=p57 lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=p58 lab=VDD}
T {on resistance well below the line, slow recharge} 450 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RLINE w=0.5e-6 l=578e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=p59 lab=line}
C {lab_pin.sym} 400 830 0 0 {name=p60 lab=line_end}
T {csf rise 7.3 ns after the wlp fall at ss} 450 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPRESET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=p61 lab=line_end}
C {lab_pin.sym} 380 1000 0 0 {name=p62 lab=run}
C {lab_pin.sym} 420 970 0 0 {name=p63 lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=p64 lab=VDD}
T {resets the line end between runs} 450 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNWRITEA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=p65 lab=write_gate}
C {lab_pin.sym} 380 1200 0 0 {name=p66 lab=run}
C {lab_pin.sym} 420 1230 0 0 {name=p67 lab=write_stack}
C {lab_pin.sym} 420 1200 0 0 {name=p68 lab=VSS}
T {small} 450 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNWRITEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=p69 lab=write_stack}
C {lab_pin.sym} 380 1400 0 0 {name=p70 lab=WEN}
C {lab_pin.sym} 420 1430 0 0 {name=p71 lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=p72 lab=VSS}
T {small} 450 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPWRITEA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=p73 lab=write_gate}
C {lab_pin.sym} 780 0 0 0 {name=p74 lab=run}
C {lab_pin.sym} 820 -30 0 0 {name=p75 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=p76 lab=VDD}
T {small} 850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPWRITEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=p77 lab=write_gate}
C {lab_pin.sym} 780 200 0 0 {name=p78 lab=WEN}
C {lab_pin.sym} 820 170 0 0 {name=p79 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=p80 lab=VDD}
T {small} 850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RSTART w=0.5e-6 l=85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=p81 lab=write_gate}
C {lab_pin.sym} 800 430 0 0 {name=p82 lab=write_start}
T {wlp rise 1.25 ns after the clk rise at ff} 850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CSTART model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=p83 lab=write_start}
C {lab_pin.sym} 800 630 0 0 {name=p84 lab=VSS}
T {wlp start timer} 850 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNSTART l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=p85 lab=write_on}
C {lab_pin.sym} 780 800 0 0 {name=p86 lab=write_start}
C {lab_pin.sym} 820 830 0 0 {name=p87 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=p88 lab=VSS}
T {start slicer} 850 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPSTART l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=p89 lab=write_on}
C {lab_pin.sym} 780 1000 0 0 {name=p90 lab=write_gate}
C {lab_pin.sym} 820 970 0 0 {name=p91 lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=p92 lab=VDD}
T {weak, trips low on the slow ramp} 850 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPSNAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=p93 lab=write_on}
C {lab_pin.sym} 780 1200 0 0 {name=p94 lab=write_on_b}
C {lab_pin.sym} 820 1170 0 0 {name=p95 lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=p96 lab=VDD}
T {feedback, one clean edge from the slow ramp} 850 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNWRITEON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=p97 lab=write_on_b}
C {lab_pin.sym} 780 1400 0 0 {name=p98 lab=write_on}
C {lab_pin.sym} 820 1430 0 0 {name=p99 lab=VSS}
C {lab_pin.sym} 820 1400 0 0 {name=p100 lab=VSS}
T {small} 850 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPWRITEON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=p101 lab=write_on_b}
C {lab_pin.sym} 1180 0 0 0 {name=p102 lab=write_on}
C {lab_pin.sym} 1220 -30 0 0 {name=p103 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=p104 lab=VDD}
T {small} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RSTOP w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=p105 lab=write_on_b}
C {lab_pin.sym} 1200 230 0 0 {name=p106 lab=write_stop}
T {wlp width, about 1.6 ns at ss} 1250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CSTOP model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=p107 lab=write_stop}
C {lab_pin.sym} 1200 430 0 0 {name=p108 lab=VSS}
T {wlp width timer} 1250 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNWLPGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p109 lab=wlp_n}
C {lab_pin.sym} 1180 600 0 0 {name=p110 lab=write_on}
C {lab_pin.sym} 1220 630 0 0 {name=p111 lab=wlpg_stack}
C {lab_pin.sym} 1220 600 0 0 {name=p112 lab=VSS}
T {drives the wlp buffer} 1250 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNWLPGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=p113 lab=wlpg_stack}
C {lab_pin.sym} 1180 800 0 0 {name=p114 lab=write_stop}
C {lab_pin.sym} 1220 830 0 0 {name=p115 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=p116 lab=VSS}
T {drives the wlp buffer} 1250 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPWLPGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=p117 lab=wlp_n}
C {lab_pin.sym} 1180 1000 0 0 {name=p118 lab=write_on}
C {lab_pin.sym} 1220 970 0 0 {name=p119 lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=p120 lab=VDD}
T {drives the wlp buffer} 1250 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPWLPGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=p121 lab=wlp_n}
C {lab_pin.sym} 1180 1200 0 0 {name=p122 lab=write_stop}
C {lab_pin.sym} 1220 1170 0 0 {name=p123 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=p124 lab=VDD}
T {drives the wlp buffer} 1250 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNWLP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=p125 lab=WLP}
C {lab_pin.sym} 1180 1400 0 0 {name=p126 lab=wlp_n}
C {lab_pin.sym} 1220 1430 0 0 {name=p127 lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=p128 lab=VSS}
T {wlp drives 16 row drivers} 1250 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPWLP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=p129 lab=WLP}
C {lab_pin.sym} 1580 0 0 0 {name=p130 lab=wlp_n}
C {lab_pin.sym} 1620 -30 0 0 {name=p131 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=p132 lab=VDD}
T {wlp drives 16 row drivers} 1650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNARMA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=p133 lab=arm_b}
C {lab_pin.sym} 1580 200 0 0 {name=p134 lab=run}
C {lab_pin.sym} 1620 230 0 0 {name=p135 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=p136 lab=VSS}
T {small} 1650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNARMB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=p137 lab=arm_b}
C {lab_pin.sym} 1580 400 0 0 {name=p138 lab=arm}
C {lab_pin.sym} 1620 430 0 0 {name=p139 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=p140 lab=VSS}
T {small} 1650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPARMA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=p141 lab=arm_stack}
C {lab_pin.sym} 1580 600 0 0 {name=p142 lab=run}
C {lab_pin.sym} 1620 570 0 0 {name=p143 lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=p144 lab=VDD}
T {small} 1650 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPARMB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=p145 lab=arm_b}
C {lab_pin.sym} 1580 800 0 0 {name=p146 lab=arm}
C {lab_pin.sym} 1620 770 0 0 {name=p147 lab=arm_stack}
C {lab_pin.sym} 1620 800 0 0 {name=p148 lab=VDD}
T {small} 1650 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPKEEP l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=p149 lab=arm}
C {lab_pin.sym} 1580 1000 0 0 {name=p150 lab=arm_b}
C {lab_pin.sym} 1620 970 0 0 {name=p151 lab=VDD}
C {lab_pin.sym} 1620 1000 0 0 {name=p152 lab=VDD}
T {weak, so the detector clears it} 1650 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNKEEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=p153 lab=arm}
C {lab_pin.sym} 1580 1200 0 0 {name=p154 lab=arm_b}
C {lab_pin.sym} 1620 1230 0 0 {name=p155 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=p156 lab=VSS}
T {small} 1650 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MNCLEAR l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=p157 lab=arm}
C {lab_pin.sym} 1580 1400 0 0 {name=p158 lab=det_out}
C {lab_pin.sym} 1620 1430 0 0 {name=p159 lab=VSS}
C {lab_pin.sym} 1620 1400 0 0 {name=p160 lab=VSS}
T {same l as the mirror, trips near balance} 1650 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNRSTL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=p161 lab=RSTL}
C {lab_pin.sym} 1980 0 0 0 {name=p162 lab=arm_b}
C {lab_pin.sym} 2020 30 0 0 {name=p163 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=p164 lab=VSS}
T {fast fall after the trip, slow rise keeps the sh gap} 2050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPRSTL l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=p165 lab=RSTL}
C {lab_pin.sym} 1980 200 0 0 {name=p166 lab=arm_b}
C {lab_pin.sym} 2020 170 0 0 {name=p167 lab=VDD}
C {lab_pin.sym} 2020 200 0 0 {name=p168 lab=VDD}
T {fast fall after the trip, slow rise keeps the sh gap} 2050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPCSFA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=p169 lab=CSF}
C {lab_pin.sym} 1980 400 0 0 {name=p170 lab=RSTL}
C {lab_pin.sym} 2020 370 0 0 {name=p171 lab=VDD}
C {lab_pin.sym} 2020 400 0 0 {name=p172 lab=VDD}
T {one gdrv input} 2050 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPCSFB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=p173 lab=CSF}
C {lab_pin.sym} 1980 600 0 0 {name=p174 lab=run}
C {lab_pin.sym} 2020 570 0 0 {name=p175 lab=VDD}
C {lab_pin.sym} 2020 600 0 0 {name=p176 lab=VDD}
T {one gdrv input} 2050 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNCSFA l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=p177 lab=CSF}
C {lab_pin.sym} 1980 800 0 0 {name=p178 lab=RSTL}
C {lab_pin.sym} 2020 830 0 0 {name=p179 lab=csf_stack}
C {lab_pin.sym} 2020 800 0 0 {name=p180 lab=VSS}
T {long l: slow fall keeps the rstl gap} 2050 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNCSFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=p181 lab=csf_stack}
C {lab_pin.sym} 1980 1000 0 0 {name=p182 lab=run}
C {lab_pin.sym} 2020 1030 0 0 {name=p183 lab=VSS}
C {lab_pin.sym} 2020 1000 0 0 {name=p184 lab=VSS}
T {slow fall} 2050 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNSHA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=p185 lab=SH}
C {lab_pin.sym} 1980 1200 0 0 {name=p186 lab=RSTL}
C {lab_pin.sym} 2020 1230 0 0 {name=p187 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=p188 lab=VSS}
T {sh drives 40 fF} 2050 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MNSHB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=p189 lab=SH}
C {lab_pin.sym} 1980 1400 0 0 {name=p190 lab=run}
C {lab_pin.sym} 2020 1430 0 0 {name=p191 lab=VSS}
C {lab_pin.sym} 2020 1400 0 0 {name=p192 lab=VSS}
T {fast sh fall at the clk rise} 2050 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPSHA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=p193 lab=sh_stack}
C {lab_pin.sym} 2380 0 0 0 {name=p194 lab=run}
C {lab_pin.sym} 2420 -30 0 0 {name=p195 lab=VDD}
C {lab_pin.sym} 2420 0 0 0 {name=p196 lab=VDD}
T {sh drives 40 fF} 2450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MPSHB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=p197 lab=SH}
C {lab_pin.sym} 2380 200 0 0 {name=p198 lab=RSTL}
C {lab_pin.sym} 2420 170 0 0 {name=p199 lab=sh_stack}
C {lab_pin.sym} 2420 200 0 0 {name=p200 lab=VDD}
T {sh drives 40 fF} 2450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RSHARE w=0.5e-6 l=270e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=p201 lab=RSTL}
C {lab_pin.sym} 2400 430 0 0 {name=p202 lab=share_end}
T {cmpclk 1.6 ns after the sh rise at ff} 2450 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNCMPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=p203 lab=CMPCLK}
C {lab_pin.sym} 2380 600 0 0 {name=p204 lab=share_end}
C {lab_pin.sym} 2420 630 0 0 {name=p205 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=p206 lab=VSS}
T {holds cmpclk low while rstl is high} 2450 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MNCMPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=p207 lab=CMPCLK}
C {lab_pin.sym} 2380 800 0 0 {name=p208 lab=run}
C {lab_pin.sym} 2420 830 0 0 {name=p209 lab=VSS}
C {lab_pin.sym} 2420 800 0 0 {name=p210 lab=VSS}
T {cmpclk fall at the clk rise} 2450 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MPCMPA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 0 {name=p211 lab=cmp_stack}
C {lab_pin.sym} 2380 1000 0 0 {name=p212 lab=run}
C {lab_pin.sym} 2420 970 0 0 {name=p213 lab=VDD}
C {lab_pin.sym} 2420 1000 0 0 {name=p214 lab=VDD}
T {cmpclk drives 20 fF} 2450 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MPCMPB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 0 {name=p215 lab=CMPCLK}
C {lab_pin.sym} 2380 1200 0 0 {name=p216 lab=share_end}
C {lab_pin.sym} 2420 1170 0 0 {name=p217 lab=cmp_stack}
C {lab_pin.sym} 2420 1200 0 0 {name=p218 lab=VDD}
T {cmpclk drives 20 fF} 2450 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=MPDETRUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1430 0 0 {name=p219 lab=det_run}
C {lab_pin.sym} 2380 1400 0 0 {name=p220 lab=run}
C {lab_pin.sym} 2420 1370 0 0 {name=p221 lab=VDD}
C {lab_pin.sym} 2420 1400 0 0 {name=p222 lab=VDD}
T {off during the run} 2450 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPDETARM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=p223 lab=det_arm}
C {lab_pin.sym} 2780 0 0 0 {name=p224 lab=arm_b}
C {lab_pin.sym} 2820 -30 0 0 {name=p225 lab=det_run}
C {lab_pin.sym} 2820 0 0 0 {name=p226 lab=VDD}
T {off once tripped} 2850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MPDETCS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 0 {name=p227 lab=det_cs}
C {lab_pin.sym} 2780 200 0 0 {name=p228 lab=CS}
C {lab_pin.sym} 2820 170 0 0 {name=p229 lab=det_arm}
C {lab_pin.sym} 2820 200 0 0 {name=p230 lab=VDD}
T {off while cs is high} 2850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=RTAIL w=0.5e-6 l=55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 370 0 0 {name=p231 lab=det_cs}
C {lab_pin.sym} 2800 430 0 0 {name=p232 lab=det_tail}
T {tail current, about 3 uA at tt} 2850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MPPAIRA l=0.5u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=p233 lab=det_out}
C {lab_pin.sym} 2780 600 0 0 {name=p234 lab=CS}
C {lab_pin.sym} 2820 570 0 0 {name=p235 lab=det_tail}
C {lab_pin.sym} 2820 600 0 0 {name=p236 lab=VDD}
T {6 um2 pair for the five sigma window} 2850 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MPPAIRB l=0.5u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 830 0 0 {name=p237 lab=det_mirror}
C {lab_pin.sym} 2780 800 0 0 {name=p238 lab=det_ref}
C {lab_pin.sym} 2820 770 0 0 {name=p239 lab=det_tail}
C {lab_pin.sym} 2820 800 0 0 {name=p240 lab=VDD}
T {matches mppaira} 2850 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MNMIRA l=1.0u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=p241 lab=det_mirror}
C {lab_pin.sym} 2780 1000 0 0 {name=p242 lab=det_mirror}
C {lab_pin.sym} 2820 1030 0 0 {name=p243 lab=VSS}
C {lab_pin.sym} 2820 1000 0 0 {name=p244 lab=VSS}
T {mirror input, 3 um2 for match} 2850 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MNMIRB l=1.0u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=p245 lab=det_out}
C {lab_pin.sym} 2780 1200 0 0 {name=p246 lab=det_mirror}
C {lab_pin.sym} 2820 1230 0 0 {name=p247 lab=VSS}
C {lab_pin.sym} 2820 1200 0 0 {name=p248 lab=VSS}
T {mirror output, matches mnmira} 2850 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1400 0 0 {name=MNIDLE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 0 {name=p249 lab=det_out}
C {lab_pin.sym} 2780 1400 0 0 {name=p250 lab=run}
C {lab_pin.sym} 2820 1430 0 0 {name=p251 lab=VSS}
C {lab_pin.sym} 2820 1400 0 0 {name=p252 lab=VSS}
T {holds the output low during the run} 2850 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MNREF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=p253 lab=det_ref}
C {lab_pin.sym} 3180 0 0 0 {name=p254 lab=run}
C {lab_pin.sym} 3220 30 0 0 {name=p255 lab=VSS}
C {lab_pin.sym} 3220 0 0 0 {name=p256 lab=VSS}
T {clears the reference during the run} 3250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 200 0 0 {name=CKICK model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 170 0 0 {name=p257 lab=line}
C {lab_pin.sym} 3200 230 0 0 {name=p258 lab=det_ref}
T {ref about 42 mV at tt with ckeep} 3250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 400 0 0 {name=CKEEP model=cap_cmim w=12.0e-6 l=12.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 370 0 0 {name=p259 lab=det_ref}
C {lab_pin.sym} 3200 430 0 0 {name=p260 lab=VSS}
T {ref about 42 mV at tt with ckick} 3250 380 0 0 0.2 0.2 {}
