# Sign-off timing of the routed divider at one corner, with only that corner's Liberty loaded.
# A generated clock's latency mixes corners when several are loaded in one session.
read_db $::env(KT_ODB)
read_liberty $::env(KT_LIBERTY)
read_spef $::env(KT_SPEF)

set ::clock_tree_built 1
source $::env(KT_DIVIDER_SDC)

# REPORTS
report_clock_properties
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
puts "== end check_setup"
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
puts "== slack $::env(KT_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end slack"
