read_liberty $::env(JUDGE_LIB)
read_db $::env(JUDGE_ODB)
read_sdc $::env(JUDGE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(JUDGE_SPEF)

report_parasitic_annotation
report_clock_properties
report_clock_latency
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
check_setup -verbose

puts "judged_setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "judged_hold_slack_ns [format %.4f [sta::worst_slack -min]]"

# the routed block's die
set die [[ord::get_db_block] getDieArea]
puts "judged_block_width_um [format %.3f [ord::dbu_to_microns [$die dx]]]"
puts "judged_block_height_um [format %.3f [ord::dbu_to_microns [$die dy]]]"
