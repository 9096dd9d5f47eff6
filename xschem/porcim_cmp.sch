v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffers} -760 -310 0 0 0.3 0.3 {}
T {first stage: integrating preamplifier} -200 -450 0 0 0.3 0.3 {}
T {second stage: latch} 280 -450 0 0 0.3 0.3 {}
T {nand sr latch, q set by setb low} 860 -450 0 0 0.3 0.3 {}
T {output inverter} 1320 -450 0 0 0.3 0.3 {}
T {tail w 1.7u l 0.5u: about 40 uA at ss, sets the pair
near weak inversion at 0.05 V, so the pair keeps its gain} 40 -400 0 0 0.2 0.2 {}
T {pair w 16u l 0.3u, 4 fingers: 4.8 um2 for 1.4 mV of pair offset,
low vt at l 0.3u for headroom at 0.41 V, fingers halve
the drain and tail junctions, body at VDD} -420 -300 0 0 0.2 0.2 {}
T {d1, d2 reset low: small, light load on the integrating nodes} -330 -20 0 0 0.2 0.2 {}
T {inputs w 2u l 0.5u: nmos vt mismatch
over the first stage gain, and no current
until d1, d2 pass vt, so no crowbar} 140 40 0 0 0.2 0.2 {}
T {latch n w 1u l 0.3u, p w 1u l 0.3u:
l above minimum against the 2 nm l spread} 680 -150 0 0 0.2 0.2 {}
T {reset high: both outputs high hold the nand latch} 640 -330 0 0 0.2 0.2 {}
T {output inverter on qb, the kit's inv_4 sizes:
DOUT drives 75 fF, the sequencer's 58.5 fF of
cell inputs and 100 um of Metal2, in about 0.15 ns} 1320 -330 0 0 0.2 0.2 {}
T {setb- and resetb-driven nmos at the bottom
of each stack, sources at vss; the stored
state drives the upper one} 860 60 0 0 0.2 0.2 {}
T {setb- and resetb-driven devices and the q-driven nmos w 2u, 2 fingers:
the path from the latch to DOUT, equal loads on setb
and resetb; qb-driven devices w 1u, light on qb} 860 120 0 0 0.2 0.2 {}
T {p 1u, n 0.5u: tail and two reset gates} -760 -20 0 0 0.2 0.2 {}
N -680 -170 -680 -150 {}
N -680 -150 -680 -130 {}
N -720 -200 -740 -200 {}
N -740 -200 -740 -150 {}
N -740 -150 -740 -100 {}
N -740 -100 -720 -100 {}
N -780 -150 -740 -150 {}
N -680 -150 -640 -150 {}
N -640 -150 -600 -150 {}
N -600 -200 -580 -200 {}
N -600 -200 -600 -150 {}
N -600 -150 -600 -100 {}
N -600 -100 -580 -100 {}
N -540 -170 -540 -150 {}
N -540 -150 -540 -130 {}
N -540 -150 -500 -150 {}
N 20 -300 20 -280 {}
N -40 -280 20 -280 {}
N 20 -280 80 -280 {}
N -40 -280 -40 -260 {}
N 80 -280 80 -260 {}
N -140 -230 -80 -230 {}
N 120 -230 180 -230 {}
N -40 -200 -40 -150 {}
N -40 -150 -40 -100 {}
N 80 -200 80 -150 {}
N 80 -150 80 -100 {}
N 400 -200 400 -180 {}
N 400 -180 400 -160 {}
N 600 -200 600 -180 {}
N 600 -180 600 -160 {}
N 400 -100 400 -80 {}
N 400 -80 400 -60 {}
N 600 -100 600 -80 {}
N 600 -80 600 -60 {}
N 440 -230 460 -230 {}
N 460 -230 460 -200 {}
N 460 -200 460 -130 {}
N 460 -130 440 -130 {}
N 560 -230 540 -230 {}
N 540 -230 540 -160 {}
N 540 -160 540 -130 {}
N 540 -130 560 -130 {}
N 460 -200 600 -200 {}
N 540 -160 400 -160 {}
N 320 -200 400 -200 {}
N 600 -200 680 -200 {}
N 920 -200 920 -180 {}
N 920 -180 960 -180 {}
N 960 -200 960 -180 {}
N 920 -180 920 -160 {}
N 920 -100 920 -80 {}
N 920 -80 920 -70 {}
N 960 -180 1040 -180 {}
N 1170 -200 1170 -180 {}
N 1170 -180 1210 -180 {}
N 1210 -200 1210 -180 {}
N 1170 -180 1170 -160 {}
N 1170 -100 1170 -80 {}
N 1170 -80 1170 -70 {}
N 1210 -180 1260 -180 {}
N 1400 -200 1400 -180 {}
N 1400 -180 1400 -160 {}
N 1400 -180 1460 -180 {}
C {iopin.sym} -780 -150 0 1 {name=p1 lab=CMPCLK}
C {iopin.sym} -140 -230 0 1 {name=p2 lab=INP}
C {iopin.sym} 180 -230 0 0 {name=p3 lab=INN}
C {iopin.sym} -780 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -780 -370 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -200 0 0 {name=MPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -680 -200 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -100 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -680 -100 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -640 -150 3 1 {name=l5 lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -200 0 0 {name=MPC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -230 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -540 -200 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -100 0 0 {name=MNC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -70 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -540 -100 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -500 -150 0 1 {name=l10 lab=clk2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=M0 l=0.5u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -360 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -330 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -20 -330 0 0 {name=l13 lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -230 0 0 {name=M1 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -230 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -230 0 1 {name=M2 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -230 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -40 -150 0 0 {name=l16 lab=d1}
C {lab_pin.sym} 80 -150 0 1 {name=l17 lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -70 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -70 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} -40 -40 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -40 -70 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -70 0 1 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l21 lab=clkb}
C {lab_pin.sym} 80 -40 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 80 -70 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -230 0 1 {name=M7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -260 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 400 -230 0 0 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -230 0 0 {name=M8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -260 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 600 -230 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -130 0 1 {name=M5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -130 0 0 {name=M6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -30 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 400 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 400 -30 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -30 0 1 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l33 lab=d2}
C {lab_pin.sym} 600 0 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 600 -30 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -230 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -230 0 0 {name=l36 lab=clk2}
C {lab_pin.sym} 320 -260 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 320 -230 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -230 0 1 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l39 lab=clk2}
C {lab_pin.sym} 680 -260 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 680 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 400 -180 0 0 {name=l42 lab=resetb}
C {lab_pin.sym} 600 -180 0 1 {name=l43 lab=setb}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -230 0 0 {name=MPQA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -230 0 0 {name=l44 lab=setb}
C {lab_pin.sym} 920 -260 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 920 -230 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -230 0 1 {name=MPQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l47 lab=qb}
C {lab_pin.sym} 960 -260 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 960 -230 0 0 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -130 0 0 {name=MNQA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -130 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 920 -130 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=MNQB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -40 0 0 {name=l52 lab=setb}
C {lab_pin.sym} 920 -10 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 920 -40 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -230 0 0 {name=MPBA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1130 -230 0 0 {name=l55 lab=resetb}
C {lab_pin.sym} 1170 -260 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1170 -230 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 -230 0 1 {name=MPBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 -230 0 1 {name=l58 lab=q}
C {lab_pin.sym} 1210 -260 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1210 -230 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -130 0 0 {name=MNBA l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 -130 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1170 -130 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -40 0 0 {name=MNBB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 -40 0 0 {name=l63 lab=resetb}
C {lab_pin.sym} 1170 -10 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1170 -40 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1260 -180 0 1 {name=l66 lab=qb}
C {lab_pin.sym} 20 -280 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 400 -80 0 0 {name=l68 lab=x1}
C {lab_pin.sym} 600 -80 0 1 {name=l69 lab=x2}
C {lab_pin.sym} 920 -80 0 1 {name=l70 lab=nq}
C {lab_pin.sym} 1170 -80 0 1 {name=l71 lab=nqb}
C {lab_pin.sym} 1040 -180 0 1 {name=l72 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -230 0 0 {name=MPD l=0.13u w=4.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -230 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 1400 -260 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1400 -230 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -130 0 0 {name=MND l=0.13u w=2.96u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -130 0 0 {name=l76 lab=qb}
C {lab_pin.sym} 1400 -100 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1400 -130 0 1 {name=l78 lab=VSS}
C {iopin.sym} 1460 -180 0 0 {name=p4 lab=DOUT}
