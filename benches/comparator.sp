porcim comparator: offset of one comparator at the low, the high and the middle common mode, with the real line and dac at its inputs, delay and hold

.include $ROOT/netlist/porcim_carray.spice

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}
vhigh high 0 {vdd}

* clock: the phase generator's CMPCLK stage, a nor of run and the end of the share timer and two
* inverters, its eight segments driven like RSTL; CMPCLK rises near 12 ns and then every 20 ns
vshare share_src 0 pulse({vdd} 0 9.3n 100p 100p 7.4n 20n)
xrshare7 share_src share6 0 rppd w=0.5u l=32.5u b=0
xrshare6 share6 share5 0 rppd w=0.5u l=32.5u b=0
xrshare5 share5 share4 0 rppd w=0.5u l=32.5u b=0
xrshare4 share4 share3 0 rppd w=0.5u l=32.5u b=0
xrshare3 share3 share2 0 rppd w=0.5u l=32.5u b=0
xrshare2 share2 share1 0 rppd w=0.5u l=32.5u b=0
xrshare1 share1 share0 0 rppd w=0.5u l=32.5u b=0
xrshare0 share0 share_end 0 rppd w=0.5u l=32.5u b=0
xclk share_end run cmpclk vdd 0 clock_driver

* the compute switches load the line from its d inputs while CMPCLK is low, and ramp off 2 ns before each
* rise so that most of their charge goes back to d, so the line floats through the decision as in the column
vcs cs_src 0 pulse({vdd} 0 7.5n 2.5n 500p 10.5n 20n)
xrrstl 0 rstl 0 rppd w=0.5u l=2u b=0
xrrun 0 run 0 rppd w=0.5u l=2u b=0

* threshold: code 8 (52.6 mV) until 180 ns, code 63 (414 mV, the top tap) until 380 ns, then code 32, where
* the tap's source impedance is highest
* the shift sources set the bits only for the operating points of codes 63 and 32
vupper upper_step 0 pwl(0 0 180n 0 180.1n {vdd} 380n {vdd} 380.1n 0)
vshift upper upper_step 0
vthree three_step 0 pwl(0 {vdd} 380n {vdd} 380.1n 0)
vshift_three three three_step 0
vfive five_step 0 pwl(0 0 180n 0 180.1n {vdd})
vshift_five five five_step 0
xrsrc vref vref_i 0 rppd w=1u l=3.6u b=0
xth0 upper th0 0 rppd w=0.5u l=2u b=0
xth1 upper th1 0 rppd w=0.5u l=2u b=0
xth2 upper th2 0 rppd w=0.5u l=2u b=0
xth3 three th3 0 rppd w=0.5u l=2u b=0
xth4 upper th4 0 rppd w=0.5u l=2u b=0
xth5 five th5 0 rppd w=0.5u l=2u b=0
xdac th0 th1 th2 th3 th4 th5 vref_i vth vdd 0 porcim_dac

* line, its share switches held on by a copy of the phase generator's SH stage
xline d d d d d d d d d d d d d d d d cl cs sh rstl 0 porcim_carray
xrcs cs_src cs 0 rppd w=0.5u l=2u b=0
xsh rstl run sh vdd 0 share_driver

xcmp cl vth cmpclk dout vdd 0 porcim_cmp
* the sequencer's load on DOUT, as in the column benches
xload dout 0 cparasitic c=75.4f

* line targets
* each target is the threshold found at the operating point of its code, lifted by 16 mV because the compute
* switches leave the line 10 to 30 mV below its d inputs. nine cycles run at code 8: two aim 30 mV above and
* below for the delays, then a binary search starts at the threshold, moves 20 mV after its first decision and
* halves the move each cycle. the code then changes, one cycle aims 30 mV below to clear DOUT while the dac
* and the line settle, and the same nine cycles run at code 63, then again at code 32. the moves are integrated
* from DOUT between the decision and the next load, so each search follows the comparator's own decisions.
vsecond second 0 pwl(0 0 180n 0 180.5n 1 380n 1 380.5n 0)
vthird third 0 pwl(0 0 380n 0 380.5n 1)
vpreset preset 0 pwl(0 46m 20n 46m 20.5n -14m 40n -14m 40.5n 16m 180n 16m 180.5n -14m 200n -14m 200.5n 46m
+ 220n 46m 220.5n -14m 240n -14m 240.5n 16m 380n 16m 380.5n -14m 400n -14m 400.5n 46m 420n 46m 420.5n -14m
+ 440n -14m 440.5n 16m)
vmove move 0 pwl(0 0 60n 0 60.5n 10m 62n 10m 62.5n 0 80n 0 80.5n 5m 82n 5m 82.5n 0 100n 0 100.5n 2.5m 102n 2.5m
+ 102.5n 0 120n 0 120.5n 1.25m 122n 1.25m 122.5n 0 140n 0 140.5n 0.625m 142n 0.625m 142.5n 0 160n 0
+ 160.5n 0.3125m 162n 0.3125m 162.5n 0
+ 260n 0 260.5n 10m 262n 10m 262.5n 0 280n 0 280.5n 5m 282n 5m 282.5n 0 300n 0 300.5n 2.5m 302n 2.5m
+ 302.5n 0 320n 0 320.5n 1.25m 322n 1.25m 322.5n 0 340n 0 340.5n 0.625m 342n 0.625m 342.5n 0 360n 0
+ 360.5n 0.3125m 362n 0.3125m 362.5n 0
+ 460n 0 460.5n 10m 462n 10m 462.5n 0 480n 0 480.5n 5m 482n 5m 482.5n 0 500n 0 500.5n 2.5m 502n 2.5m
+ 502.5n 0 520n 0 520.5n 1.25m 522n 1.25m 522.5n 0 540n 0 540.5n 0.625m 542n 0.625m 542.5n 0 560n 0
+ 560.5n 0.3125m 562n 0.3125m 562.5n 0)

* search state: 1 A of move current into 1 nF is a 1 V/ns slope, so each 2 ns window moves its area in volts
vbase_low base_low 0 0
vbase_high base_high 0 0
vbase_mid base_mid 0 0
bsearch_low 0 search_low i = v(move) * (1 - v(second) - v(third)) * (1 - 2 * v(dout) / {vdd})
csearch_low search_low 0 1n
rsearch_low search_low 0 1g
bsearch_high 0 search_high i = v(move) * v(second) * (1 - 2 * v(dout) / {vdd})
csearch_high search_high 0 1n
rsearch_high search_high 0 1g
bsearch_mid 0 search_mid i = v(move) * v(third) * (1 - 2 * v(dout) / {vdd})
csearch_mid search_mid 0 1n
rsearch_mid search_mid 0 1g
btarget target 0 v = (v(base_low) + v(search_low)) * (1 - v(second) - v(third))
+ + (v(base_high) + v(search_high)) * v(second) + (v(base_mid) + v(search_mid)) * v(third) + v(preset)
xrfeed target d 0 rppd w=0.5u l=2u b=0

* the phase generator's SH output: nor of the delayed RSTL and run, p stacked
.subckt share_driver rstl run out vdd vss
xpdelaya rstl_b rstl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xndelaya rstl_b rstl vss vss sg13_lv_nmos w=0.15u l=0.13u
xpdelayb rstl_late rstl_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xndelayb rstl_late rstl_b vss vss sg13_lv_nmos w=0.15u l=1u
xpa stack run vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpb out rstl_late stack vdd sg13_lv_pmos w=1.5u l=0.13u
xna out rstl_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb out run vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends

* the phase generator's CMPCLK output: nor of the share timer's end and run, p stacked, two inverters
.subckt clock_driver share_end run out vdd vss
xpa stack run vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb early share_end stack vdd sg13_lv_pmos w=0.3u l=0.13u
xna early share_end vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb early run vss vss sg13_lv_nmos w=0.15u l=0.13u
xpi inverted early vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xni inverted early vss vss sg13_lv_nmos w=0.15u l=0.13u
xpo out inverted vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xno out inverted vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

* the line floats through each decision, and a 1 TOhm shunt on every node keeps a floating sample running
.option rshunt=1e12

* trap rang point to point after the decisions and stopped with timestep too small in 3 of 60 ss mismatch
* samples, and gear stopped in 3 others. the project's xmu of 0.45 damps the ringing, and with the 0.1 ns
* step cap of the tran line all six ran

* latch starts low, so the first decision is a rising one
.ic v(dout)=0 v(xcmp.qb)={vdd}

.control
* a reltol of 1e-3 moves the trip point at 0.05 V by up to 2 mV, so a looser tolerance is tightened
if $reltol > 3e-4
  option reltol=3e-4
end
* each op makes a new plot, so the supply is kept in string variables
op
let threshold_low = v(vth)
let supply = v(vdd)
let lowered = -supply
set raised_text = $&supply
set lowered_text = $&lowered
alter vbase_low dc = $&threshold_low
alter vshift dc = $raised_text
alter vshift_five dc = $raised_text
op
let threshold_high = v(vth)
alter vbase_high dc = $&threshold_high
alter vshift dc = 0
alter vshift_three dc = $lowered_text
op
let threshold_mid = v(vth)
alter vbase_mid dc = $&threshold_mid
alter vshift_three dc = 0
alter vshift_five dc = 0
shell rm -f comparator_wave.txt
save v(cmpclk) v(cl) v(vth) v(dout)
tran 0.1n 580n 0 0.1n
wrdata comparator_wave.txt v(cmpclk) v(cl) v(vth) v(dout)
.endc
.end
