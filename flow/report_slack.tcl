# jorldo_cal routed slack

source $::env(SCRIPTS_DIR)/load.tcl

# Load the routed block at both corners
load_design 6_final.odb 6_final.sdc

# The platform has one set of extraction rules, so both corners take the
# flow's own extraction.
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Report worst slack
set report [open $::env(REPORTS_DIR)/jorldo_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check kind} {setup max hold min} {
    set slack [sta::worst_slack -scene $corner -$kind]
    set line "$check $corner [format %.4f $slack]"
    puts $report $line
    puts $line
  }
}
close $report

# Keep the worst paths
foreach corner $::env(CORNERS) {
  foreach kind {max min} {
    report_checks -scenes $corner -path_delay $kind -fields {slew cap fanout} \
      > $::env(REPORTS_DIR)/jorldo_paths_${corner}_$kind.rpt
  }
}
