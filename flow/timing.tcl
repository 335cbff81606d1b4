set results $::env(RESULTS_DIR)
set report $::env(HEIMUX_TIMING_REPORT)

proc section {name} {
  global report
  set channel [open $report a]
  puts $channel "\n== $name"
  close $channel
}

# design and corners
define_corners slow fast typical
foreach corner {slow fast typical} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

close [open $report w]

# slack at the slow and fast corners
foreach corner {slow fast} {
  section "setup $corner"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 3 >> $report
  section "hold $corner"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 3 >> $report
}

# power at the typical corner
# Every data input is taken to toggle in 10% of the CKREF cycles with a 50% duty, and the
# activity is propagated through the logic. The clock toggles every cycle.
set_power_activity -input -activity 0.1 -duty 0.5
section "power typical"
report_power -scene typical -digits 6 >> $report

section "end"
