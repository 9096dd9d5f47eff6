v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/porcim_cmp.py} -400 -660 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p100 lab=INP}
C {iopin.sym} -400 -580 0 0 {name=p101 lab=INN}
C {iopin.sym} -400 -560 0 0 {name=p102 lab=CMPCLK}
C {iopin.sym} -400 -540 0 0 {name=p103 lab=DOUT}
C {iopin.sym} -400 -520 0 0 {name=p104 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=p105 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=p1 lab=CLKB}
C {lab_pin.sym} -220 -300 0 0 {name=p2 lab=CMPCLK}
C {lab_pin.sym} -180 -330 0 0 {name=p3 lab=VDD}
C {lab_pin.sym} -180 -300 0 0 {name=p4 lab=VDD}
T {clock inverter: tail and 4 reset gates} -160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -180 0 0 {name=MNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -210 0 0 {name=p5 lab=CLKB}
C {lab_pin.sym} -220 -180 0 0 {name=p6 lab=CMPCLK}
C {lab_pin.sym} -180 -150 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} -180 -180 0 0 {name=p8 lab=VSS}
T {half the p: equal edges} -160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=p9 lab=tail}
C {lab_pin.sym} 180 -400 0 0 {name=p10 lab=CLKB}
C {lab_pin.sym} 220 -430 0 0 {name=p11 lab=VDD}
C {lab_pin.sym} 220 -400 0 0 {name=p12 lab=VDD}
T {tail w 2u: slow tail rise, a quarter of the kick-back rate} 240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 0 {name=p13 lab=x1}
C {lab_pin.sym} -20 -250 0 0 {name=p14 lab=INP}
C {lab_pin.sym} 20 -280 0 0 {name=p15 lab=tail}
C {lab_pin.sym} 20 -250 0 0 {name=p16 lab=VDD}
T {l 0.3u: vt 40 mV under min l, wl 2.4 um2 for 2 mV sigma, body at vdd keeps the well off the inputs} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -220 0 0 {name=p17 lab=x2}
C {lab_pin.sym} 380 -250 0 0 {name=p18 lab=INN}
C {lab_pin.sym} 420 -280 0 0 {name=p19 lab=tail}
C {lab_pin.sym} 420 -250 0 0 {name=p20 lab=VDD}
T {matches m1} 440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=p21 lab=outn}
C {lab_pin.sym} -20 -100 0 0 {name=p22 lab=outp}
C {lab_pin.sym} 20 -130 0 0 {name=p23 lab=x1}
C {lab_pin.sym} 20 -100 0 0 {name=p24 lab=VDD}
T {l 0.2u trims its mismatch} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=p25 lab=outp}
C {lab_pin.sym} 380 -100 0 0 {name=p26 lab=outn}
C {lab_pin.sym} 420 -130 0 0 {name=p27 lab=x2}
C {lab_pin.sym} 420 -100 0 0 {name=p28 lab=VDD}
T {matches m3} 440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=p29 lab=outn}
C {lab_pin.sym} -20 50 0 0 {name=p30 lab=outp}
C {lab_pin.sym} 20 80 0 0 {name=p31 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=p32 lab=VSS}
T {l 0.3u trims its mismatch} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=M6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 0 {name=p33 lab=outp}
C {lab_pin.sym} 380 50 0 0 {name=p34 lab=outn}
C {lab_pin.sym} 420 80 0 0 {name=p35 lab=VSS}
C {lab_pin.sym} 420 50 0 0 {name=p36 lab=VSS}
T {matches m5} 440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MR0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=p37 lab=x1}
C {lab_pin.sym} 780 -100 0 0 {name=p38 lab=CLKB}
C {lab_pin.sym} 820 -70 0 0 {name=p39 lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=p40 lab=VSS}
T {reset: small, light load on the latch} 840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -100 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -130 0 0 {name=p41 lab=x2}
C {lab_pin.sym} 930 -100 0 0 {name=p42 lab=CLKB}
C {lab_pin.sym} 970 -70 0 0 {name=p43 lab=VSS}
C {lab_pin.sym} 970 -100 0 0 {name=p44 lab=VSS}
T {reset: small, light load on the latch} 990 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=p45 lab=outn}
C {lab_pin.sym} 1080 -100 0 0 {name=p46 lab=CLKB}
C {lab_pin.sym} 1120 -70 0 0 {name=p47 lab=VSS}
C {lab_pin.sym} 1120 -100 0 0 {name=p48 lab=VSS}
T {reset: small, light load on the latch} 1140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -100 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 0 {name=p49 lab=outp}
C {lab_pin.sym} 1230 -100 0 0 {name=p50 lab=CLKB}
C {lab_pin.sym} 1270 -70 0 0 {name=p51 lab=VSS}
C {lab_pin.sym} 1270 -100 0 0 {name=p52 lab=VSS}
T {reset: small, light load on the latch} 1290 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 0 {name=p53 lab=setb}
C {lab_pin.sym} 1380 -300 0 0 {name=p54 lab=outp}
C {lab_pin.sym} 1420 -330 0 0 {name=p55 lab=VDD}
C {lab_pin.sym} 1420 -300 0 0 {name=p56 lab=VDD}
T {inverter: one nand input, fixed load on the output} 1440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -210 0 0 {name=p57 lab=setb}
C {lab_pin.sym} 1380 -180 0 0 {name=p58 lab=outp}
C {lab_pin.sym} 1420 -150 0 0 {name=p59 lab=VSS}
C {lab_pin.sym} 1420 -180 0 0 {name=p60 lab=VSS}
T {half the p} 1440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=p61 lab=resetb}
C {lab_pin.sym} 1580 -300 0 0 {name=p62 lab=outn}
C {lab_pin.sym} 1620 -330 0 0 {name=p63 lab=VDD}
C {lab_pin.sym} 1620 -300 0 0 {name=p64 lab=VDD}
T {inverter: one nand input, fixed load on the output} 1640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -180 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -210 0 0 {name=p65 lab=resetb}
C {lab_pin.sym} 1580 -180 0 0 {name=p66 lab=outn}
C {lab_pin.sym} 1620 -150 0 0 {name=p67 lab=VSS}
C {lab_pin.sym} 1620 -180 0 0 {name=p68 lab=VSS}
T {half the p} 1640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MPQa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 0 {name=p69 lab=DOUT}
C {lab_pin.sym} 1880 -300 0 0 {name=p70 lab=setb}
C {lab_pin.sym} 1920 -330 0 0 {name=p71 lab=VDD}
C {lab_pin.sym} 1920 -300 0 0 {name=p72 lab=VDD}
T {nand2: parallel p 1u} 1940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -300 0 0 {name=MPQb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -270 0 0 {name=p73 lab=DOUT}
C {lab_pin.sym} 2030 -300 0 0 {name=p74 lab=qb}
C {lab_pin.sym} 2070 -330 0 0 {name=p75 lab=VDD}
C {lab_pin.sym} 2070 -300 0 0 {name=p76 lab=VDD}
T {nand2: parallel p 1u, drives DOUT} 2090 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -150 0 0 {name=MNQa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 0 {name=p77 lab=DOUT}
C {lab_pin.sym} 1880 -150 0 0 {name=p78 lab=setb}
C {lab_pin.sym} 1920 -120 0 0 {name=p79 lab=nQ}
C {lab_pin.sym} 1920 -150 0 0 {name=p80 lab=VSS}
T {nand2: series n 1u} 1940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -30 0 0 {name=MNQb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -60 0 0 {name=p81 lab=nQ}
C {lab_pin.sym} 1880 -30 0 0 {name=p82 lab=qb}
C {lab_pin.sym} 1920 0 0 0 {name=p83 lab=VSS}
C {lab_pin.sym} 1920 -30 0 0 {name=p84 lab=VSS}
T {nand2: series n 1u} 1940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MPQBa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 0 {name=p85 lab=qb}
C {lab_pin.sym} 2280 -300 0 0 {name=p86 lab=resetb}
C {lab_pin.sym} 2320 -330 0 0 {name=p87 lab=VDD}
C {lab_pin.sym} 2320 -300 0 0 {name=p88 lab=VDD}
T {nand2: parallel p 1u} 2340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -300 0 0 {name=MPQBb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -270 0 0 {name=p89 lab=qb}
C {lab_pin.sym} 2430 -300 0 0 {name=p90 lab=DOUT}
C {lab_pin.sym} 2470 -330 0 0 {name=p91 lab=VDD}
C {lab_pin.sym} 2470 -300 0 0 {name=p92 lab=VDD}
T {nand2: parallel p 1u, drives DOUT} 2490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -150 0 0 {name=MNQBa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 0 {name=p93 lab=qb}
C {lab_pin.sym} 2280 -150 0 0 {name=p94 lab=resetb}
C {lab_pin.sym} 2320 -120 0 0 {name=p95 lab=nQB}
C {lab_pin.sym} 2320 -150 0 0 {name=p96 lab=VSS}
T {nand2: series n 1u} 2340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -30 0 0 {name=MNQBb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -60 0 0 {name=p97 lab=nQB}
C {lab_pin.sym} 2280 -30 0 0 {name=p98 lab=DOUT}
C {lab_pin.sym} 2320 0 0 0 {name=p99 lab=VSS}
C {lab_pin.sym} 2320 -30 0 0 {name=p100 lab=VSS}
T {nand2: series n 1u} 2340 -50 0 0 0.2 0.2 {}
