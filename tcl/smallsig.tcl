#!/usr/bin/env tclsh
# Small-signal bench: trim search at 27 C and 1.2 V, then 64 states over the band at the corner
#
#   tclsh tcl/smallsig.tcl                                 the bench (signoff command bench)
#   tclsh tcl/smallsig.tcl core CORE.spice                 the same on another core netlist
#   tclsh tcl/smallsig.tcl pick SEARCH.raw PICK.raw VDD    called by ngspice between the two phases

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rawfile.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl trim.tcl]

namespace eval smallsig {
    variable search_frequency 8.4e9
    variable band {7.6e9 9.1e9 16}
    variable controls {vc5 vc4 vc3 vc2 vc1 vc0}
    variable trims {vt16_2 vt16_1 vt16_0 vt8_2 vt8_1 vt8_0}
}

proc smallsig::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "smallsig: $name is not set"
    }
    return $::env($name)
}

proc smallsig::bits {state} {
    set result {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($state >> $bit) & 1}]
    }
    return $result
}

# alter lines that move the six control sources to a state
proc smallsig::set_state {state high} {
    variable controls
    set lines {}
    foreach source $controls level [bits $state] {
        lappend lines "alter $source dc=[expr {$level * $high}]"
    }
    return $lines
}

proc smallsig::set_trim {code16 code8 high} {
    variable trims
    set lines {}
    foreach source $trims level [concat [trim::bits $code16] [trim::bits $code8]] {
        lappend lines "alter $source dc=[expr {$level * $high}]"
    }
    return $lines
}

# one sp run with its labels, appended to a raw file
proc smallsig::measure_state {file state code16 code8 points start stop vectors} {
    return [list \
        "sp lin $points $start $stop" \
        "let state = $state" \
        "let code16 = $code16" \
        "let code8 = $code8" \
        "write $file $vectors state code16 code8" \
        "destroy all"]
}

# One ac run from port 1 at one frequency, for S21 alone, appended to a raw file. The
# port's source is 1 V behind 50 ohm and port 2 ends in 50 ohm, so S21 = 2 V(rfout).
# An sp run would keep every node of the circuit in its plot, which at one frequency
# costs more than the analysis.
proc smallsig::measure_s21 {file state code16 code8 frequency} {
    return [list \
        "ac lin 1 $frequency $frequency" \
        "let s_2_1 = 2 * v(rfout)" \
        "let state = $state" \
        "let code16 = $code16" \
        "let code8 = $code8" \
        "write $file s_2_1 state code16 code8" \
        "destroy all"]
}

# KLU, and gmin stepping in steps of up to 300, take each operating point in about
# half the time of Sparse and the default factor of 10, with the same figures. A
# factor of 3000 took four times as many iterations.
proc smallsig::solver {} {
    return [list "option klu" "option gminfactor=300"]
}

proc smallsig::conditions {file} {
    return [list "op" "write $file v(tsense) v(vdd)" "destroy all"]
}

# the circuit: core, ports, buffered control and trim pins
proc smallsig::circuit {core header netlist supply} {
    variable controls
    variable trims
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text {}
    lappend text ".include $header" ".include $netlist" ".include $stdcells" ".include $core"
    lappend text "" "* supply and temperature sense"
    lappend text "Vsupply vdd 0 dc $supply" "Btemp tsense 0 V=temper"
    lappend text "" "* 50 ohm ports"
    lappend text "Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50" "Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50"
    lappend text "" "* control and trim pins through kit buffers"
    foreach source [concat $controls $trims] {
        set pin [string range $source 1 end]
        lappend text "$source ${pin}_drive 0 dc 0" "Xbuf_$pin $pin ${pin}_drive vdd 0 sg13g2_buf_1"
    }
    lappend text "Xdut rfin rfout c5 c4 c3 c2 c1 c0 t16_2 t16_1 t16_0 t8_2 t8_1 t8_0 vdd 0 cielo_step_core"
    return $text
}

# control lines of the search at 27 C and 1.2 V, the states of the trim plan
proc smallsig::search {} {
    variable search_frequency
    set search_vdd $trim::search_vdd

    # From a cold start the Newton iteration never converges through the
    # buffer and driver inverters in cascade, and each operating point ends in
    # gmin stepping anyway, so we go there directly.
    set text [list "set appendwrite" "option noopiter" {*}[solver]]

    lappend text "option temp=$trim::search_temp" "alter vsupply dc=$search_vdd"
    lappend text {*}[conditions search.raw]
    lappend text "save rfout"
    foreach run [trim::plan] {
        lassign $run state code16 code8
        lappend text {*}[set_trim $code16 $code8 $search_vdd]
        lappend text {*}[set_state $state $search_vdd]
        lappend text {*}[measure_s21 search.raw $state $code16 $code8 $search_frequency]
    }

    # An sp run under a save list drops its S-parameters, so the list ends here.
    lappend text "delete all"
    return $text
}

proc smallsig::deck {root core header netlist corner_temp corner_vdd} {
    variable band
    variable trims
    set text [list "* smallsig: trim search at 27 C and $trim::search_vdd V, then the corner"]
    lappend text {*}[circuit $core $header $netlist $corner_vdd]
    lappend text "" ".control"
    lappend text {*}[search]

    # pick between the phases, in this session so that a mismatch sample keeps its draw
    lappend text "shell tclsh [file join $root tcl smallsig.tcl] pick search.raw pick.raw $corner_vdd"

    # corner, untrimmed then trimmed
    lassign $band start stop points
    lappend text "option temp=$corner_temp" "alter vsupply dc=$corner_vdd"
    lappend text {*}[conditions corner.raw]
    lappend text {*}[set_trim $trim::centre $trim::centre $corner_vdd]
    for {set state 0} {$state < 64} {incr state} {
        lappend text {*}[set_state $state $corner_vdd]
        lappend text {*}[measure_state corner.raw $state $trim::centre $trim::centre $points \
                             $start $stop "s_1_1 s_2_1 s_2_2"]
    }
    lappend text "load pick.raw"
    foreach source $trims {
        lappend text "alter $source dc=\$&[string range $source 1 end]"
    }
    lappend text "destroy all"
    for {set state 0} {$state < 64} {incr state} {
        lappend text {*}[set_state $state $corner_vdd]
        lappend text {*}[measure_state trimmed.raw $state -1 -1 $points $start $stop "s_1_1 s_2_1 s_2_2"]
    }
    lappend text "rusage time" "quit" ".endc" ".end"
    return [join $text \n]
}

# temperature and supply of a conditions plot
proc smallsig::read_conditions {plot} {
    if {![string match -nocase "*operating point*" [dict get $plot plotname]]} {
        error "smallsig: expected an operating point, found '[dict get $plot plotname]'"
    }
    return [list [lindex [rawfile::vector $plot v(tsense)] 0] [lindex [rawfile::vector $plot v(vdd)] 0]]
}

# a label vector's first value; in a complex plot its real part
proc smallsig::label {plot name} {
    set value [lindex [rawfile::vector $plot $name] 0]
    return [expr {int(round([lindex $value 0]))}]
}

# search raw file into the table that trim::search takes
proc smallsig::search_table {path} {
    set plots [rawfile::read $path]
    lassign [read_conditions [lindex $plots 0]] temp vdd
    trim::check_conditions $temp $vdd
    set plan [trim::plan]
    if {[llength $plots] != [llength $plan] + 1} {
        error "smallsig: $path holds [llength $plots] plots, expected [expr {[llength $plan] + 1}]"
    }
    set measured [dict create]
    foreach plot [lrange $plots 1 end] run $plan {
        set label [list [label $plot state] [label $plot code16] [label $plot code8]]
        if {$label ne $run} {
            error "smallsig: $path holds run $label where the plan has $run"
        }
        dict set measured [join $run ,] [measure::db [lindex [rawfile::vector $plot s_2_1] 0]]
    }
    return [trim::table $measured]
}

# pick codes and write them as gate levels for ngspice to load
proc smallsig::pick {search pick high} {
    set best [trim::search [search_table $search]]
    set names {t16_2 t16_1 t16_0 t8_2 t8_1 t8_0 code16 code8}
    set values {}
    foreach bit [concat [trim::bits [dict get $best code16]] [trim::bits [dict get $best code8]]] {
        lappend values [expr {$bit * $high}]
    }
    lappend values [dict get $best code16] [dict get $best code8]
    set channel [open $pick w]
    puts $channel "Title: trim pick"
    puts $channel "Plotname: trim pick"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [llength $names]"
    puts $channel "No. Points: 1"
    puts $channel "Variables:"
    set index 0
    foreach name $names {
        puts $channel "\t$index\t$name\tvoltage"
        incr index
    }
    puts $channel "Values:"
    set first 1
    foreach value $values {
        puts $channel [expr {$first ? " 0\t$value" : "\t$value"}]
        set first 0
    }
    close $channel
    return $best
}

# the 64 plots of one sweep: dict state -> plot
proc smallsig::sweep {plots} {
    if {[llength $plots] != 64} {
        error "smallsig: a sweep needs 64 states, found [llength $plots]"
    }
    set sweep [dict create]
    set state 0
    foreach plot $plots {
        if {[label $plot state] != $state} {
            error "smallsig: sweep plot $state is labelled state [label $plot state]"
        }
        dict set sweep $state $plot
        incr state
    }
    return $sweep
}

# worst-frequency RMS error of a sweep, as {rms_db frequency}
proc smallsig::rms_over_band {sweep} {
    set frequencies [rawfile::vector [dict get $sweep 0] frequency]
    set rms {}
    for {set point 0} {$point < [llength $frequencies]} {incr point} {
        set s21 {}
        for {set state 0} {$state < 64} {incr state} {
            lappend s21 [lindex [rawfile::vector [dict get $sweep $state] s_2_1] $point]
        }
        lappend rms [measure::rms [measure::errors $s21]]
    }
    lassign [measure::worst $rms max] value where
    return [list $value [lindex $frequencies $where 0]]
}

# index of the band point nearest a frequency
proc smallsig::point_at {sweep frequency} {
    set frequencies [rawfile::vector [dict get $sweep 0] frequency]
    set distances {}
    foreach value $frequencies {
        lappend distances [expr {abs([lindex $value 0] - $frequency)}]
    }
    lassign [measure::worst $distances min] distance where
    if {$distance > 1e6} {
        error "smallsig: no band point at $frequency Hz"
    }
    return $where
}

proc smallsig::figures {sweep_untrimmed sweep_trimmed} {
    variable search_frequency
    set figures [dict create]
    lassign [rms_over_band $sweep_trimmed] rms frequency
    lassign [rms_over_band $sweep_untrimmed] rms_untrimmed frequency_untrimmed
    dict set figures rms_err_db $rms
    dict set figures rms_err_freq_ghz [expr {$frequency / 1e9}]
    dict set figures rms_err_untrim_db $rms_untrimmed
    dict set figures trim_gain_db [expr {$rms_untrimmed - $rms}]

    set point [point_at $sweep_trimmed $search_frequency]
    set s21 {}
    set losses {}
    for {set state 0} {$state < 64} {incr state} {
        set plot [dict get $sweep_trimmed $state]
        lappend s21 [lindex [rawfile::vector $plot s_2_1] $point]
        foreach name {s_1_1 s_2_2} {
            foreach value [rawfile::vector $plot $name] {
                lappend losses [measure::return_loss $value]
            }
        }
    }
    dict set figures il_ref_db [expr {-[measure::db [lindex $s21 0]]}]
    dict set figures rl_min_db [lindex [measure::worst $losses min] 0]
    lassign [measure::phase_deviation $s21] deviation state
    dict set figures phase_dev_deg $deviation
    dict set figures phase_dev_state $state
    return $figures
}

proc smallsig::spiceinit {directory} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set norefvalue"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
}

# ngspice in batch on a deck in the present folder; a stop or an error in its log fails
proc smallsig::simulate {deck log label} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "$label: ngspice failed ($message); see [file join [pwd] $log]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|Fatal|aborted|singular).*$} $text line]} {
        error "$label: ngspice reported '$line'; see [file join [pwd] $log]"
    }
}

proc smallsig::run {root {core ""}} {
    if {$core eq ""} {
        set core [file join $root spice cielo_step_core.spice]
    }
    set directory [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set temp [environment SIGNOFF_TEMP]
    set vdd [environment SIGNOFF_VDD]
    environment PDK_ROOT

    cd $directory
    file delete -force search.raw corner.raw trimmed.raw pick.raw
    spiceinit $directory
    set channel [open smallsig.sp w]
    puts $channel [deck $root $core $header $netlist $temp $vdd]
    close $channel
    simulate smallsig.sp smallsig.log smallsig

    # the pick again from the search, which must agree with what ngspice loaded
    set best [trim::search [search_table search.raw]]
    set loaded [rawfile::plot [rawfile::read pick.raw]]
    if {[label $loaded code16] != [dict get $best code16] || [label $loaded code8] != [dict get $best code8]} {
        error "smallsig: ngspice loaded another trim code than the search gives"
    }

    set corner [rawfile::read corner.raw]
    lassign [read_conditions [lindex $corner 0]] corner_temp corner_vdd
    if {abs($corner_temp - $temp) > 0.01 || abs($corner_vdd - $vdd) > 0.001} {
        error "smallsig: corner ran at $corner_temp C and $corner_vdd V, not $temp C and $vdd V"
    }
    set untrimmed [sweep [lrange $corner 1 end]]
    set trimmed [sweep [rawfile::read trimmed.raw]]
    set figures [figures $untrimmed $trimmed]

    puts "trim_code16 = [dict get $best code16]"
    puts "trim_code8 = [dict get $best code8]"
    puts "search_rms_db = [format %.4f [dict get $best rms_db]]"
    puts "search_compose_db = [format %.4f $trim::compose_worst]"
    dict for {name value} $figures {
        puts "$name = [format %.4f $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "pick"} {
        if {[llength $argv] != 4} {
            puts stderr "usage: smallsig.tcl pick SEARCH.raw PICK.raw VDD"
            exit 2
        }
        lassign $argv - search pick high
        if {[catch {smallsig::pick $search $pick $high} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    # a core netlist of its own, for the crossings with twice the line loss
    set core ""
    if {[lindex $argv 0] eq "core"} {
        if {[llength $argv] != 2 || ![file exists [lindex $argv 1]]} {
            puts stderr "usage: smallsig.tcl ?core CORE.spice?"
            exit 2
        }
        set core [file normalize [lindex $argv 1]]
    } elseif {[llength $argv]} {
        puts stderr "usage: smallsig.tcl ?core CORE.spice?"
        exit 2
    }
    if {[catch {smallsig::run $root $core} message]} {
        puts stderr $message
        exit 1
    }
}
