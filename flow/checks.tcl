# Routing checks of the final layout, in openroad
# The caller names the database and the report.

foreach name {CIELO_ODB CIELO_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
read_db $::env(CIELO_ODB)
set block [ord::get_db_block]
set report $::env(CIELO_REPORT)

# router's own DRC on the final database, fill cells included
drt::check_drc -output_file $report.drc -marker_name final
set category [$block findMarkerCategory final]
if {$category eq "NULL"} {
    error "check_drc left no marker category"
}
set markers [$category getMarkerCount]

# antennas
set antennas [check_antennas -report_file $report.antenna]

# signal nets without wires
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}

set stream [open $report w]
puts $stream "route_drc_markers = $markers"
puts $stream "antenna_nets = $antennas"
puts $stream "unrouted_nets = $unrouted"
close $stream
