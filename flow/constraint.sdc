current_design porcim_seq

set clk_period 20.0
create_clock -name CLK -period $clk_period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets count from the registers' mean clock arrival once the tree is built, so the
# column's CLK is taken at that latency
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

set column_outputs [get_ports {A[*] WLS[*] WEN DIN TH[*]}]
set tester_outputs [get_ports {TCODE[*] PASS DONE}]
set functional_inputs [get_ports {A_IN[*] WLS_IN[*] WEN_IN DIN_IN TH_IN[*]}]

# functional inputs come from registers on the same CLK rise
set_input_delay {*}$outside -max [expr {$clk_period / 2}] $functional_inputs
set_input_delay {*}$outside -min 0 $functional_inputs

# DOUT crosses mid-rail 17.65 ns after CLK at ss, 0 C on the schematic leaves, into the 75 fF of
# the sequencer's synthesised inputs and their wire (cycle bench), and 17.8 ns leaves 0.15 ns
# for the column's unextracted wiring. it holds its decision until the next CMPCLK rise, at
# least 11.7 ns after CLK. the comparator drives it through an inverter of inv_4's sizes
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports DOUT]
set_input_delay {*}$outside -max 17.8 [get_ports DOUT]
set_input_delay {*}$outside -min 11.0 [get_ports DOUT]

# the column's write pulse starts 1.24 ns after CLK at ff, so its inputs must settle
# within 0.5 ns of the rise and never move ahead of it
set_output_delay {*}$outside -max [expr {$clk_period - 0.5}] $column_outputs
set_output_delay {*}$outside -min 0 $column_outputs

# TSEL reaches TCODE through a multiplexer alone, so the tester's own pins share the cycle
set_input_delay {*}$outside -max [expr {$clk_period / 4}] [get_ports {TSEL[*]}]
set_input_delay {*}$outside -min 0 [get_ports {TSEL[*]}]
set_output_delay {*}$outside -max [expr {$clk_period / 4}] $tester_outputs
set_output_delay {*}$outside -min 0 $tester_outputs

# RST_N and TEST enter through two registers each, asynchronous to CLK
set_input_delay {*}$outside 0 [get_ports {RST_N TEST}]
set_false_path -from [get_ports {RST_N TEST}]
