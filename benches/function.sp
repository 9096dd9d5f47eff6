porcim whole column with its sequencer
.include column_drive.spice

* gear stopped with timestep too small at a cmpclk edge of the test mode, trap runs through
.option method=trap

* sequencer in verilator
* one clk threshold, because an unknown between two clocks the registers twice
* a dout band, so that a decision still resolving reads as unknown once, not as a toggle at every step
.model clock_edge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model decision_edge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
aclock [CLK] [clk_d] clock_edge
adecision [DOUT] [dout_d] decision_edge
.model sequencer d_cosim simulation="$ROOT/build/porcim_function.so"
asequencer [dout_d clk_d] [wen_d din_d th0_d th1_d th2_d th3_d th4_d th5_d a0_d a1_d a2_d a3_d a4_d a5_d a6_d a7_d a8_d a9_d a10_d a11_d a12_d a13_d a14_d a15_d wls0_d wls1_d wls2_d wls3_d wls4_d wls5_d wls6_d wls7_d wls8_d wls9_d wls10_d wls11_d wls12_d wls13_d wls14_d wls15_d] sequencer

.save v(vdd) v(CLK) v(DOUT) v(xcol.cl) v(xcol.vth) v(xcol.cs) v(xcol.csf) v(xcol.sh) v(xcol.rstl) v(xcol.wlp) v(xcol.cmpclk)
* a 0.2 ns step cap: trap without one stopped with timestep too small at the CS ramp's start at ss
* the wrapper reports at 2520 ns
.tran 0.5n 2.53u 0 0.2n

.control
run

* phase edges of the test mode's write cycle, from its CLK rise
let half = 0.5 * v(vdd)[0]
meas tran clock_rise when v(CLK)=$&half rise=1 from=119n
meas tran wlp_rise when v(xcol.wlp)=$&half rise=1 from=119n
meas tran wlp_fall when v(xcol.wlp)=$&half fall=1 from=119n
meas tran csf_rise when v(xcol.csf)=$&half rise=1 from=119n
meas tran rstl_fall when v(xcol.rstl)=$&half fall=1 from=119n
meas tran sh_rise when v(xcol.sh)=$&half rise=1 from=119n
meas tran cmpclk_rise when v(xcol.cmpclk)=$&half rise=1 from=119n
meas tran sh_fall when v(xcol.sh)=$&half fall=1 from=121n
let edge_wlp_rise_ns = (wlp_rise - clock_rise) * 1e9
let edge_wlp_fall_ns = (wlp_fall - clock_rise) * 1e9
let edge_csf_rise_ns = (csf_rise - clock_rise) * 1e9
let edge_rstl_fall_ns = (rstl_fall - clock_rise) * 1e9
let edge_sh_rise_ns = (sh_rise - clock_rise) * 1e9
let edge_cmpclk_rise_ns = (cmpclk_rise - clock_rise) * 1e9
let edge_sh_fall_ns = (sh_fall - clock_rise) * 1e9
print edge_wlp_rise_ns edge_wlp_fall_ns edge_csf_rise_ns edge_rstl_fall_ns edge_sh_rise_ns edge_cmpclk_rise_ns edge_sh_fall_ns

* verilator sees two states only, so a decision still moving at a CLK rise is caught here
* DOUT must not cross mid-rail from 0.3 ns before a rise, the kit flip-flop's setup at 1.08 V, to 0.1 ns after it
let late_decisions = 0
let rise = 1
while rise < 127
  let clock = -1
  meas tran clock when v(CLK)=$&half rise=$&rise
  if clock > 0
    let window_start = clock - 0.3e-9
    let window_end = clock + 0.1e-9
    let crossing = -1
    meas tran crossing when v(DOUT)=$&half cross=1 from=$&window_start to=$&window_end
    if crossing > 0
      let late_decisions = late_decisions + 1
    end
  end
  let rise = rise + 1
end
print late_decisions
if late_decisions > 0
  let ok = 0
  print ok
end
.endc
.end
