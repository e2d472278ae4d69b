# worst setup and hold of the routed sequencer over both corners
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators -digits 3

foreach corner {slow fast} {
    puts "corner $corner: setup [format %.3f [sta::worst_slack -corner $corner -max]] ns, hold [format %.3f [sta::worst_slack -corner $corner -min]] ns"
}
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
