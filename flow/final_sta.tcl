read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(TOWPATH_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# With no path at all the slack is OpenSTA's infinity, which is no figure
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e6} {
        error "no $side path to time"
    }
    puts "$name = [format %.3f $slack]"
}
