# ==============================================================================
# timing.tcl    final slack at one corner, its own RC, 5 % derate
# ==============================================================================

source [file join [file dirname [info script]] rc_corners.tcl]
set rc [dict get $rc_corners $::env(TIMING_CORNER)]

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_RESULTS)/6_final.odb
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
# The flow's own SPEF is nominal, so each corner is extracted again and scaled
# to the maximum RC at the slow corner and the minimum RC at the fast one.

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
adjust_rc -res_factor  [dict get $rc resistance] \
          -cc_factor   [dict get $rc capacitance] \
          -gndc_factor [dict get $rc capacitance]
write_spef $::env(TIMING_SPEF)
read_spef  $::env(TIMING_SPEF)

# run.py fails on any unannotated driver but those on no net, such as the
# outputs of the tree's dummy loads.
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical -filter "direction == output"] {
    if {[get_nets -quiet -of_objects $pin] in {"" NULL}} {
        puts "unconnected_driver = [get_full_name $pin]"
    }
}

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
