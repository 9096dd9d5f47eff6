porcim comparator: offset by a binary search at 50 MHz with the real line and dac at the inputs, delay and hold

.include $ROOT/netlist/porcim_carray.spice

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}
vhigh high 0 {vdd}

* clock: rises at 12 ns and then every 20 ns, high for 7 ns
vclk clk_src 0 pulse(0 {vdd} 12n 100p 100p 6.9n 20n)
xrclk clk_src cmpclk 0 rppd w=0.5u l=2u b=0

* the compute switches load each line from its d inputs while CMPCLK is low, and ramp off 2 ns before each
* rise so that most of their charge goes back to d, so the line floats through the decision as in the column
vcs cs_src 0 pulse({vdd} 0 7.5n 2.5n 500p 10.5n 20n)
xrrstl 0 rstl 0 rppd w=0.5u l=2u b=0

* low common mode: code 8
xrsrc_low vref vref_low 0 rppd w=1u l=3.6u b=0
xth0_low 0 th0_low 0 rppd w=0.5u l=2u b=0
xth1_low 0 th1_low 0 rppd w=0.5u l=2u b=0
xth2_low 0 th2_low 0 rppd w=0.5u l=2u b=0
xth3_low high th3_low 0 rppd w=0.5u l=2u b=0
xth4_low 0 th4_low 0 rppd w=0.5u l=2u b=0
xth5_low 0 th5_low 0 rppd w=0.5u l=2u b=0
xdac_low th0_low th1_low th2_low th3_low th4_low th5_low vref_low vth_low vdd 0 porcim_dac
xline_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ cl_low cs_low sh_low rstl 0 porcim_carray
xrcs_low cs_src cs_low 0 rppd w=0.5u l=2u b=0
xsh_low 0 sh_low vdd 0 share_driver
xcmp_low cl_low vth_low cmpclk dout_low vdd 0 porcim_cmp
xload_low dout_low 0 vdd sequencer_input

* high common mode: code 63, the top tap
xrsrc_high vref vref_high 0 rppd w=1u l=3.6u b=0
xth0_high high th0_high 0 rppd w=0.5u l=2u b=0
xth1_high high th1_high 0 rppd w=0.5u l=2u b=0
xth2_high high th2_high 0 rppd w=0.5u l=2u b=0
xth3_high high th3_high 0 rppd w=0.5u l=2u b=0
xth4_high high th4_high 0 rppd w=0.5u l=2u b=0
xth5_high high th5_high 0 rppd w=0.5u l=2u b=0
xdac_high th0_high th1_high th2_high th3_high th4_high th5_high vref_high vth_high vdd 0 porcim_dac
xline_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high d_high
+ d_high cl_high cs_high sh_high rstl 0 porcim_carray
xrcs_high cs_src cs_high 0 rppd w=0.5u l=2u b=0
xsh_high 0 sh_high vdd 0 share_driver
xcmp_high cl_high vth_high cmpclk dout_high vdd 0 porcim_cmp
xload_high dout_high 0 vdd sequencer_input

* line targets
* each target is the threshold found at the operating point, lifted by 16 mV because the compute switches
* leave the line 10 to 30 mV below its d inputs. the first two cycles aim 30 mV above and below for the delays,
* then a binary search starts at the threshold, moves 20 mV after its first decision and halves the move each
* cycle. the moves are integrated from DOUT between the decision and the next load, so the search follows
* the comparator's own decisions.
vpreset preset 0 pwl(0 46m 20n 46m 20.5n -14m 40n -14m 40.5n 16m)
vmove move 0 pwl(0 0 60n 0 60.5n 10m 62n 10m 62.5n 0 80n 0 80.5n 5m 82n 5m 82.5n 0 100n 0 100.5n 2.5m 102n 2.5m
+ 102.5n 0 120n 0 120.5n 1.25m 122n 1.25m 122.5n 0 140n 0 140.5n 0.625m 142n 0.625m 142.5n 0 160n 0
+ 160.5n 0.3125m 162n 0.3125m 162.5n 0)

* search state: 1 A of move current into 1 nF is a 1 V/ns slope, so each 2 ns window moves its area in volts
vbase_low base_low 0 0
bsearch_low 0 search_low i = v(move) * (1 - 2 * v(dout_low) / {vdd})
csearch_low search_low 0 1n
rsearch_low search_low 0 1g
btarget_low target_low 0 v = v(base_low) + v(preset) + v(search_low)
xrfeed_low target_low d_low 0 rppd w=0.5u l=2u b=0

vbase_high base_high 0 0
bsearch_high 0 search_high i = v(move) * (1 - 2 * v(dout_high) / {vdd})
csearch_high search_high 0 1n
rsearch_high search_high 0 1g
btarget_high target_high 0 v = v(base_high) + v(preset) + v(search_high)
xrfeed_high target_high d_high 0 rppd w=0.5u l=2u b=0

* the sequencer's SH output stage
.subckt share_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends

.subckt sequencer_input in vss vdd
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

* the line floats through each decision, and with a 1 TOhm shunt on every node a mismatch sample that once
* stopped with a timestep too small runs through
.option rshunt=1e12

* gear stopped with timestep too small at a cmpclk edge in one ss mismatch sample, trap runs through
.option method=trap

* latch starts low, so the first decision is a rising one
.ic v(dout_low)=0 v(xcmp_low.qb)={vdd} v(dout_high)=0 v(xcmp_high.qb)={vdd}

.control
* a reltol of 1e-3 moves the trip point at 0.05 V by up to 2 mV, so a looser tolerance is tightened
if $reltol > 3e-4
  option reltol=3e-4
end
op
let threshold_low = v(vth_low)
let threshold_high = v(vth_high)
alter vbase_low dc = $&threshold_low
alter vbase_high dc = $&threshold_high
shell rm -f comparator_wave.txt
save v(cmpclk) v(cl_low) v(vth_low) v(dout_low) v(cl_high) v(vth_high) v(dout_high)
tran 0.1n 180n 0 2n
wrdata comparator_wave.txt v(cmpclk) v(cl_low) v(vth_low) v(dout_low) v(cl_high) v(vth_high) v(dout_high)
.endc
.end
