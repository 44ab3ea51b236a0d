#!/usr/bin/env tclsh
# Production trim: S21 of the trim plan at 8.4 GHz, 27 C and 1.2 V, then the codes of least RMS error
#
#   tclsh tcl/trim_procedure.tcl ?-process tt|ss|ff? ?-res typ|bcs|wcs? ?-seed N? ?-out FILE?
#
# A seed draws one mismatch sample (a die); without it the die is the nominal
# one of the process and resistor corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl smallsig.tcl]
source [file join $root tcl cells.tcl]

namespace eval procedure {}

proc procedure::options {arguments} {
    set options [dict create -process tt -res typ -seed "" -out [file join build trim codes.txt]]
    if {[llength $arguments] % 2} {
        error "trim: options come in pairs"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "trim: unknown option '$name'"
        }
        dict set options $name $value
    }
    if {[dict get $options -process] ni {tt ss ff}} {
        error "trim: process must be tt, ss or ff"
    }
    if {[dict get $options -res] ni {typ bcs wcs}} {
        error "trim: res must be typ, bcs or wcs"
    }
    set seed [dict get $options -seed]
    if {$seed ne "" && (![string is integer -strict $seed] || $seed < 1)} {
        error "trim: seed must be a positive integer"
    }
    return $options
}

# kit models of the die
proc procedure::header {directory options} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set suffix [expr {[dict get $options -seed] eq "" ? "" : "_mismatch"}]
    set capacitor [dict get {typ cap_typ bcs cap_bcs wcs cap_wcs} [dict get $options -res]]
    set channel [open [file join $directory header.spice] w]
    puts $channel ".lib [file join $models cornerMOSlv.lib] mos_[dict get $options -process]$suffix"
    puts $channel ".lib [file join $models cornerRES.lib] res_[dict get $options -res]$suffix"
    puts $channel ".lib [file join $models cornerCAP.lib] $capacitor$suffix"
    if {$suffix ne ""} {
        puts $channel ".option seed=[dict get $options -seed]"
    }
    puts $channel ".temp $trim::search_temp"
    close $channel
}

proc procedure::cells {root directory} {
    set channel [open [file join $directory cells.spice] w]
    foreach cell $::cells::names {
        set netlist [::cells::netlist $root $cell]
        set source [open $netlist]
        puts $channel [read $source]
        close $source
    }
    close $channel
}

proc procedure::run {root arguments} {
    set options [options $arguments]
    set tag [dict get $options -process]_[dict get $options -res]
    if {[dict get $options -seed] ne ""} {
        append tag _seed[dict get $options -seed]
    }
    set directory [file join $root build trim $tag]
    file delete -force $directory
    file mkdir $directory
    header $directory $options
    cells $root $directory
    smallsig::spiceinit $directory

    set text [list "* trim search at 27 C and $trim::search_vdd V"]
    lappend text {*}[smallsig::circuit [file join $root spice cielo_step_core.spice] \
                         [file join $directory header.spice] [file join $directory cells.spice] \
                         $trim::search_vdd]
    lappend text "" ".control" {*}[smallsig::search] "quit" ".endc" ".end"
    set channel [open [file join $directory trim.sp] w]
    puts $channel [join $text \n]
    close $channel

    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b trim.sp >& trim.log} message]
    cd $here
    if {$status} {
        error "trim: ngspice failed ($message); see [file join $directory trim.log]"
    }

    set table [smallsig::search_table [file join $directory search.raw]]
    set best [trim::search $table]
    set centre "$trim::centre,$trim::centre"
    set before [measure::rms [measure::errors [dict get $table $centre]]]
    set code16 [join [trim::bits [dict get $best code16]] ""]
    set code8 [join [trim::bits [dict get $best code8]] ""]

    set out [dict get $options -out]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "# trim codes of die $tag, found at 27 C and $trim::search_vdd V, 8.4 GHz"
    puts $channel "TRIM16 = $code16"
    puts $channel "TRIM8 = $code8"
    puts $channel "rms_err_untrim_db = [format %.4f $before]"
    puts $channel "rms_err_db = [format %.4f [dict get $best rms_db]]"
    close $channel
    puts "die $tag: TRIM16 = $code16, TRIM8 = $code8, RMS error [format %.4f $before] dB at 100/100, [format %.4f [dict get $best rms_db]] dB trimmed; written to $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {[catch {procedure::run $root $argv} message]} {
        puts stderr $message
        exit 1
    }
}
