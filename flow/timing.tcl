# Timing of the routed control logic at one library corner, in openroad
# The caller names the corner's Liberty, the database, the SPEF, the SDC and the report.

foreach name {CIELO_LIBERTY CIELO_ODB CIELO_SPEF CIELO_SDC CIELO_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

# design and parasitics
read_liberty $::env(CIELO_LIBERTY)
read_db $::env(CIELO_ODB)
read_spef $::env(CIELO_SPEF)

# constraints
# The SDC measures its port budgets from the built tree, as in the flow after CTS.
set ::clock_tree_built 1
source $::env(CIELO_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1

# report
set report $::env(CIELO_REPORT)
check_setup -verbose > $report.setup
set stream [open $report.setup]
set warnings [llength [regexp -all -inline -line {^\S.*$} [read $stream]]]
close $stream

# The timer in OpenROAD 26Q2 crashes in max_fanout_violation_count unless a report of the
# checks has run first, so the report comes ahead of the counts.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.drv

set stream [open $report w]
puts $stream "check_setup_warnings = $warnings"
puts $stream "max_slew_violations = [sta::max_slew_violation_count]"
puts $stream "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts $stream "max_fanout_violations = [sta::max_fanout_violation_count]"
close $stream
report_checks -path_delay min_max -group_path_count 1000 -endpoint_path_count 1 \
    -format full -digits 4 >> $report
