# Routed sequencer timed at the slow and fast corners, one session a corner
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SOURCE)/sequencer.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "corner $corner setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner $corner hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
