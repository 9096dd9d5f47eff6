# routed block with its extracted parasitics, both corners in one session
set results $::env(SEQ_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(SEQ_SDC)
set sta_recovery_removal_checks_enabled 1

# every register and port must be timed
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts [format "setup_%s_ns = %.4f" $corner $setup]
  puts [format "hold_%s_ns = %.4f" $corner $hold]
  report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
}

set antenna_nets [check_antennas]
puts "antenna_nets = $antenna_nets"
