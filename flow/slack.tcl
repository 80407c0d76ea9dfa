# Derated slack of the routed mb_sar at one corner

set_thread_count $::env(SLACK_THREADS)

read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)

# The flow extracts 6_final.spef with OpenRCX and the platform's one set of nominal rules, so both corners
# use the same parasitics.
read_spef $::env(SLACK_SPEF)

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# The SDC measures the tree to place its port delays, then sets loads on the outputs. OpenSTA keeps the
# reduced parasitics of the earlier loads, so the SPEF is read again after it.
set ::clock_tree_built 1
source $::env(SLACK_SDC)
read_spef $::env(SLACK_SPEF)

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "no constrained path found (worst slack $value)"
    }
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
check_setup -verbose

puts [format "setup_ns = %.3f" $setup]
puts [format "hold_ns = %.3f" $hold]
