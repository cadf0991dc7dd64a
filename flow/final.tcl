# Tuner slack and routing report

set report [open $::env(REPORTS_DIR)/6_tuner.rpt w]

# Report slack at each corner
foreach corner $::env(CORNERS) {
  foreach {check bound} {setup -max hold -min} {
    puts $report [format "slack %s %s %.4f" $corner $check [sta::worst_slack -corner $corner $bound]]
  }
}

# Count nets left without wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $terminals > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted $unrouted"

close $report
