# WORST SLACK AT EACH CORNER
# Runs at the end of the flow's final report, on the routed design with its extracted parasitics.
set spef $::env(RESULTS_DIR)/6_final.spef
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
if { [file exists $spef] } {
  puts $report "parasitics extracted"
} else {
  puts $report "parasitics estimated"
}
foreach corner $::env(CORNERS) {
  set libraries $::env([string toupper $corner]_LIB_FILES)
  puts $report [format "%s library %s" $corner [join [lmap path $libraries {file tail $path}] " "]]
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report
