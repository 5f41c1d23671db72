# Timing of a finished block through its pvr cells at every corner, written as Markdown to the
# file that TIMING_REPORT names. Run through ORFS with the block's config:
#   make -C $FLOW_HOME DESIGN_CONFIG=... run RUN_SCRIPT=<this file> TIMING_REPORT=<file>
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set cells [get_cells -filter "ref_name =~ pvr_*" *]
if {[llength $cells] == 0} {
  error "the block has no pvr cell"
}
set pins [get_pins -of_objects $cells]
set report $::env(TIMING_REPORT)

set out [open $report w]
puts $out "## Unconstrained endpoints\n"
puts $out "Output of `check_setup -verbose -unconstrained_endpoints` (empty when there is none):\n"
puts $out "```"
close $out
check_setup -verbose -unconstrained_endpoints >> $report

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set out [open $report a]
    puts $out "```\n\n## Worst $delay path through a pvr cell, corner $corner\n\n```"
    close $out
    report_checks -corner $corner -path_delay $delay -through $pins -fields {slew cap fanout} -digits 3 >> $report
  }
}
set out [open $report a]
puts $out "```"
close $out
