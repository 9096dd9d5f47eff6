* energy bench drive around the column, typed out by benches/vectors.py
.include ../netlist/porcim_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply and reference
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
xsource vref_src VREF 0 rppd w=1u l=3.6u

* clock, 50 MHz, inverted into the last inverter of its tree
vclk clk_b 0 pulse({vdd} 0 0 100p 100p 9.9n 20n)
xdclk CLK clk_b vdd 0 sg13g2_inv_1

* register outputs, the flip-flop's own output inverter on each pin
* the bridges feed the inverters' inputs with inverted levels, outside the integrated supply
.model register_stage dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1e-15 t_rise=200p t_fall=200p)
abridge [a0_d a1_d a2_d a3_d a4_d a5_d a6_d a7_d a8_d a9_d a10_d a11_d a12_d a13_d a14_d a15_d wls0_d wls1_d wls2_d wls3_d wls4_d wls5_d wls6_d wls7_d wls8_d wls9_d wls10_d wls11_d wls12_d wls13_d wls14_d wls15_d wen_d din_d th0_d th1_d th2_d th3_d th4_d th5_d] [a0_b a1_b a2_b a3_b a4_b a5_b a6_b a7_b a8_b a9_b a10_b a11_b a12_b a13_b a14_b a15_b wls0_b wls1_b wls2_b wls3_b wls4_b wls5_b wls6_b wls7_b wls8_b wls9_b wls10_b wls11_b wls12_b wls13_b wls14_b wls15_b wen_b din_b th0_b th1_b th2_b th3_b th4_b th5_b] register_stage
xda0 A0 a0_b vdd 0 sg13g2_inv_1
xda1 A1 a1_b vdd 0 sg13g2_inv_1
xda2 A2 a2_b vdd 0 sg13g2_inv_1
xda3 A3 a3_b vdd 0 sg13g2_inv_1
xda4 A4 a4_b vdd 0 sg13g2_inv_1
xda5 A5 a5_b vdd 0 sg13g2_inv_1
xda6 A6 a6_b vdd 0 sg13g2_inv_1
xda7 A7 a7_b vdd 0 sg13g2_inv_1
xda8 A8 a8_b vdd 0 sg13g2_inv_1
xda9 A9 a9_b vdd 0 sg13g2_inv_1
xda10 A10 a10_b vdd 0 sg13g2_inv_1
xda11 A11 a11_b vdd 0 sg13g2_inv_1
xda12 A12 a12_b vdd 0 sg13g2_inv_1
xda13 A13 a13_b vdd 0 sg13g2_inv_1
xda14 A14 a14_b vdd 0 sg13g2_inv_1
xda15 A15 a15_b vdd 0 sg13g2_inv_1
xdwls0 WLS0 wls0_b vdd 0 sg13g2_inv_1
xdwls1 WLS1 wls1_b vdd 0 sg13g2_inv_1
xdwls2 WLS2 wls2_b vdd 0 sg13g2_inv_1
xdwls3 WLS3 wls3_b vdd 0 sg13g2_inv_1
xdwls4 WLS4 wls4_b vdd 0 sg13g2_inv_1
xdwls5 WLS5 wls5_b vdd 0 sg13g2_inv_1
xdwls6 WLS6 wls6_b vdd 0 sg13g2_inv_1
xdwls7 WLS7 wls7_b vdd 0 sg13g2_inv_1
xdwls8 WLS8 wls8_b vdd 0 sg13g2_inv_1
xdwls9 WLS9 wls9_b vdd 0 sg13g2_inv_1
xdwls10 WLS10 wls10_b vdd 0 sg13g2_inv_1
xdwls11 WLS11 wls11_b vdd 0 sg13g2_inv_1
xdwls12 WLS12 wls12_b vdd 0 sg13g2_inv_1
xdwls13 WLS13 wls13_b vdd 0 sg13g2_inv_1
xdwls14 WLS14 wls14_b vdd 0 sg13g2_inv_1
xdwls15 WLS15 wls15_b vdd 0 sg13g2_inv_1
xdwen WEN wen_b vdd 0 sg13g2_inv_1
xddin DIN din_b vdd 0 sg13g2_inv_1
xdth0 TH0 th0_b vdd 0 sg13g2_inv_1
xdth1 TH1 th1_b vdd 0 sg13g2_inv_1
xdth2 TH2 th2_b vdd 0 sg13g2_inv_1
xdth3 TH3 th3_b vdd 0 sg13g2_inv_1
xdth4 TH4 th4_b vdd 0 sg13g2_inv_1
xdth5 TH5 th5_b vdd 0 sg13g2_inv_1

* column
xcol vdd 0 VREF CLK A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 WLS0 WLS1 WLS2 WLS3 WLS4 WLS5 WLS6 WLS7 WLS8 WLS9 WLS10 WLS11 WLS12 WLS13 WLS14 WLS15 WEN DIN TH0 TH1 TH2 TH3 TH4 TH5 DOUT porcim_column

* latches at their idle state, so that every sample's operating point starts the same way
* the run latch clears itself within one cycle in silicon, so it needs no power-up reset
.nodeset v(xcol.xphase.run)=0 v(xcol.xphase.run_b)={vdd} v(xcol.xphase.line)={vdd} v(xcol.xphase.line_end)={vdd}
.nodeset v(xcol.xphase.arm)=0 v(xcol.xphase.arm_b)={vdd} v(DOUT)=0

* DOUT into the sequencer: 58.5 fF of cell inputs in its synthesised netlist, and 100 um of Metal2
* at 0.169 fF/um to its pin
xload DOUT 0 cparasitic c=75.4f
