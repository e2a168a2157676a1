# ==============================================================================
# timing.tcl    final slack at one corner with a 5 % derate
# ==============================================================================

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_RESULTS)/6_final.odb
read_sdc     $::env(TIMING_SDC)
read_spef    $::env(TIMING_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Constraint coverage
# ------------------------------------------------------------------------------
# Every register and port must be timed, so any warning of check_setup stops
# the run rather than letting an untimed path pass with no slack.

sta::redirect_string_begin
check_setup -verbose
set setup_warnings [string trim [sta::redirect_string_end]]
if {$setup_warnings ne ""} {
    puts stderr $setup_warnings
    exit 1
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [worst_slack -min]]
