# ==========================================================================================
# timing.tcl    The routed counter timed at one Liberty corner, with its extracted wires
# ==========================================================================================
# One corner a session: with two corners loaded, a clock's latency mixes them. The SDC is the
# flow's own constraint file, derates included. Prints name = value lines for flow/run.sh.
foreach name {ODB LIB SPEF SDC CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "timing: $name is not set"
        exit 1
    }
}
foreach name {ODB LIB SPEF SDC} {
    if {![file exists $::env($name)]} {
        puts "timing: $::env($name) is missing"
        exit 1
    }
}
read_db      $::env(ODB)
read_liberty $::env(LIB)
read_spef    $::env(SPEF)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]

set corner $::env(CORNER)
# Slack over every path group, derates of the SDC applied
puts [format "%s.setup_slack_ns = %.4f" $corner [sta::worst_slack -max]]
puts [format "%s.hold_slack_ns = %.4f"  $corner [sta::worst_slack -min]]
# the counts need the checks run first (the fanout count crashes otherwise)
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "%s.slew_violations = %d"  $corner [sta::max_slew_violation_count]]
puts [format "%s.cap_violations = %d"   $corner [sta::max_capacitance_violation_count]]
puts [format "%s.fanout_violations = %d" $corner [sta::max_fanout_violation_count]]
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded

# Antennas on the routed wires: the log's 'Found N net violations' and 'Found N pin violations'
check_antennas
