# worst slack of the routed block, setup at the slow corner and hold at the fast one
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

puts "setup_slack_s = [sta::worst_slack_scene [sta::find_scene slow] max]"
puts "hold_slack_s = [sta::worst_slack_scene [sta::find_scene fast] min]"
