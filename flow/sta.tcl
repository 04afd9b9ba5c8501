# ============================================================================
# sta.tcl   Routed counter timing at slow and fast with derate
# ============================================================================

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "error: PDK_ROOT is not set; it must name the folder that holds sky130A"
    exit 1
}
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(MINROC_RESULTS)

# ----------------------------------------------------------------------------
# Design, corners and parasitics
# ----------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(MINROC_ROOT)/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
# Late paths run 5 % slow and early paths 5 % fast, cells and wires alike.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
set registers [llength [all_registers]]
set unclocked [expr {$registers - [llength [all_registers -clock clk]]}]
puts "registers = $registers"
puts "unclocked_registers = $unclocked"

set setup_worst 1e30
set hold_worst  1e30
foreach corner {slow fast} {
    set setup [worst_slack -max -corner $corner]
    set hold  [worst_slack -min -corner $corner]
    puts [format "%s_setup_slack_ns = %.3f" $corner $setup]
    puts [format "%s_hold_slack_ns = %.3f" $corner $hold]
    set setup_worst [expr {min($setup_worst, $setup)}]
    set hold_worst  [expr {min($hold_worst, $hold)}]
}

foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# The router's marker file is empty when it is clean, so the count is taken
# from it and from the route metrics, and the larger is printed.
set drc_file [open $::env(MINROC_REPORTS)/5_route_drc.rpt]
set markers [regexp -all -line {^\s*violation type} [read $drc_file]]
close $drc_file

set metrics_file [open $::env(MINROC_LOGS)/5_2_route.json]
set metrics [read $metrics_file]
close $metrics_file
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> metric_errors]} {
    puts "error: route metrics hold no violation count"
    exit 1
}
puts "drc_markers = $markers"
puts "drc_metric = $metric_errors"

puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
puts "violations = [expr {max($markers, $metric_errors)}]"
