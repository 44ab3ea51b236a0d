#!/usr/bin/env tclsh
# Model bench: the real-number model against the transistors at one corner
#
#   tclsh tcl/model.tcl          the bench (signoff command bench)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl smallsig.tcl]
source [file join $root tcl envelope.tcl]
source [file join $root tcl model_params.tcl]

namespace eval model {
    variable frequency 8.4e9
    variable centre 4
    variable frame 48

    # Whole-macro transient, times in ns. RST falls at 20, the frame's rising CLK edges
    # come every 40 ns from 50 (25 MHz) and LEN falls at 280. The tone comes on at 302,
    # and each trim setting {code16 code8 from read_from read_to} is read over 2 ns
    # (16 periods). At tt the state is flat 22 ns after the LEN fall, and the trim steps
    # settle within 2 mdB in 5 ns (100/100 to 001/110) and 2 ns (001/110 to 110/001).
    variable reset_fall 20
    variable first_edge 50
    variable clock_period 40
    variable len_fall 280
    variable tone_on 302
    variable stop 319
    variable settings {
        {4 4     0 303 305}
        {1 6 305.5 311 313}
        {6 1 313.5 317 319}
    }
    variable tone_dbm -10
    variable edge 0.5
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set"
    }
    return $::env($name)
}

proc model::code_text {code} {
    return [join [trim::bits $code] ""]
}

# bits of the frame, first shifted first (16 dB bit first)
proc model::frame_bits {frame} {
    return [smallsig::bits $frame]
}

# core AC: all 64 states at 8.4 GHz at the centre codes, driven as in the smallsig bench
proc model::ac_deck {core header netlist vdd} {
    variable frequency
    variable centre
    set text [list "* model bench: core at $frequency Hz, 64 states, trim codes [code_text $centre]/[code_text $centre]"]
    lappend text {*}[smallsig::circuit $core $header $netlist $vdd]
    lappend text "" ".control" "set appendwrite" "option noopiter" {*}[smallsig::solver] "save rfout"
    lappend text {*}[smallsig::set_trim $centre $centre $vdd]
    for {set state 0} {$state < 64} {incr state} {
        lappend text {*}[smallsig::set_state $state $vdd]
        lappend text {*}[smallsig::measure_s21 core.raw $state $centre $centre $frequency]
    }
    lappend text "rusage time" "quit" ".endc" ".end"
    return [join $text \n]
}

# PWL of a pin from a list of {time_ns level} changes, with 0.5 ns edges
proc model::pwl {initial changes high} {
    variable edge
    set points [list 0 [expr {$initial * $high}]]
    set level $initial
    foreach change $changes {
        lassign $change time next
        if {$next == $level} continue
        lappend points [format %.3fn [expr {$time - $edge / 2}]] [expr {$level * $high}] \
            [format %.3fn [expr {$time + $edge / 2}]] [expr {$next * $high}]
        set level $next
    }
    return "pwl([join $points " "])"
}

# changes of DIN: each bit set 20 ns before its rising CLK edge
proc model::din_changes {} {
    variable frame
    variable first_edge
    variable clock_period
    set changes {}
    set time [expr {$first_edge - $clock_period / 2}]
    foreach bit [frame_bits $frame] {
        lappend changes [list $time $bit]
        incr time $clock_period
    }
    lappend changes [list $time 0]
    return $changes
}

# changes of each trim pin, TRIM16_2 to TRIM8_0
proc model::trim_changes {} {
    variable settings
    set pins {}
    foreach setting $settings {
        lassign $setting code16 code8 time
        lappend pins [list $time [concat [trim::bits $code16] [trim::bits $code8]]]
    }
    set result {}
    for {set pin 0} {$pin < 6} {incr pin} {
        set initial [lindex $pins 0 1 $pin]
        set changes {}
        foreach entry [lrange $pins 1 end] {
            lappend changes [list [lindex $entry 0] [lindex $entry 1 $pin]]
        }
        lappend result [list $initial $changes]
    }
    return $result
}

# whole macro in one transient: frame through the serial pins, then the trim settings with the tone on
proc model::tran_deck {root header netlist vdd} {
    variable reset_fall
    variable first_edge
    variable clock_period
    variable len_fall
    variable tone_on
    variable stop
    variable tone_dbm
    variable frequency
    variable frame
    variable edge
    set text [list "* model bench: frame $frame through the serial pins, then trim settings with a tone on"]
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    lappend text ".include $header" ".include $netlist" ".include $stdcells"
    lappend text ".include [file join $root spice cielo_step_core.spice]" \
        ".include [file join $root spice cielo_step.spice]" \
        ".include [file join $root build ctrl cielo_step_ctrl.spice]"
    lappend text "" ".param tone_peak=[format %.6g [expr {sqrt(0.4 * pow(10, $tone_dbm / 10.0))}]]"
    lappend text "" "* supplies" "Vdd vdd 0 {vdd}" "Vdrive vdrive 0 {vdd}"
    lappend text "" "* macro"
    lappend text "Xdut rfin rfout din clk len rst sdo trim16_2 trim16_1 trim16_0 trim8_2 trim8_1 trim8_0 vdd 0 cielo_step"

    lappend text "" "* tone from 50 ohm, gated on after the frame; 50 ohm load"
    lappend text "Vgate gate 0 pwl(0 0 ${tone_on}n 0 [format %.3fn [expr {$tone_on + $edge}]] 1)"
    lappend text "Btone tone 0 v = {tone_peak} * v(gate) * sin(2 * pi * $frequency * time)"
    lappend text "Rsource tone rfin 50" "Rload rfout 0 50"

    lappend text "" "* serial sources"
    lappend text "Vrst rst_source 0 [pwl 1 [list [list $reset_fall 0]] $vdd]"
    lappend text "Vlen len_source 0 [pwl 1 [list [list $len_fall 0]] $vdd]"
    lappend text "Vdin din_source 0 [pwl 0 [din_changes] $vdd]"
    set half [expr {$clock_period / 2.0 - $edge}]
    lappend text "Vclk clk_source 0 pulse(0 $vdd [format %.3fn [expr {$first_edge - $edge / 2}]] ${edge}n ${edge}n\
                  ${half}n ${clock_period}n 6)"

    lappend text "" "* pin drivers"
    foreach pin {din clk len rst} {
        lappend text "Xdrive_$pin $pin ${pin}_source vdrive 0 sg13g2_buf_1"
    }
    lappend text "Rsdo sdo 0 1meg"

    lappend text "" "* trim pins through buffers"
    foreach pin {trim16_2 trim16_1 trim16_0 trim8_2 trim8_1 trim8_0} changes [trim_changes] {
        lassign $changes initial steps
        lappend text "V${pin}_source ${pin}_source 0 [pwl $initial $steps $vdd]"
        lappend text "Xdrive_$pin $pin ${pin}_source vdrive 0 sg13g2_buf_1"
    }

    # The comparison needs absolute levels, and at the error control's own 8 points a
    # period the tone reads tenths of a dB low against .ac. A fixed 4 ps maximum step
    # over the whole run took over 7 minutes at tt. Instead an isolated RC driven at four
    # times the tone frequency, on only with the tone, holds the error control to about
    # 4 ps (30 points a carrier period) while the levels are read, and leaves the frame
    # load to the error control.
    lappend text "" "* step control, no connection to the macro"
    lappend text "Bstep step_source 0 v = v(gate) * sin(2 * pi * [expr {4 * $frequency}] * time)"
    lappend text "Rstep step_source step 1" "Cstep step 0 1p"
    # vntol as in the function and settle decks. xmu damps the trapezoidal rule a little,
    # as in the settle deck, because at slow_cold the input stub rang on the last CLK
    # fall with the tone off and stopped the run with a timestep too small at rfin. The
    # 50 ps maximum step keeps the step from collapsing out of a long one: at fast_cold
    # the run stopped at the LEN fall, or wherever the step control came on, without it.
    lappend text "" ".options vntol=1e-4 xmu=0.49 klu"
    lappend text ".control" "save v(rfout) v(tone)" "tran 1n ${stop}n 0 50p" \
        "write tran.raw v(rfout) v(tone)" "rusage time" "quit" ".endc" ".end"
    return [join $text \n]
}

# SystemVerilog testbench of the model: the same frame and trim sequence, then all 64 states
proc model::bench_text {} {
    variable frequency
    variable centre
    variable settings
    variable reset_fall
    variable first_edge
    variable clock_period
    variable len_fall
    variable frame
    lassign [lindex $settings 0] first16 first8
    set text [list "`timescale 1ns / 1ps" "module model_bench;"]
    lappend text "    logic DIN = 0, CLK = 0, LEN = 1, RST = 1;" "    logic SDO;" \
        "    logic \[2:0\] TRIM16 = 3'd$first16, TRIM8 = 3'd$first8;" "    logic \[5:0\] A;" \
        "    real frequency_hz = $frequency;" "    real s21_db, s21_deg;"
    lappend text "    cielo_step_model dut (.DIN(DIN), .CLK(CLK), .LEN(LEN), .RST(RST), .SDO(SDO),\
                      .TRIM16(TRIM16), .TRIM8(TRIM8), .A(A), .frequency_hz(frequency_hz),\
                      .s21_db(s21_db), .s21_deg(s21_deg));"
    lappend text "" "    // one frame from time start: rising CLK edges from start + $first_edge, LEN fall at start + $len_fall"
    lappend text "    task automatic load(input logic \[5:0\] bits, input real start);"
    lappend text "        LEN = 1;"
    lappend text "        for (int k = 5; k >= 0; k--) begin"
    lappend text "            #($first_edge - $clock_period / 2 + start + (5 - k) * $clock_period - \$realtime);"
    lappend text "            DIN = bits\[k\];"
    lappend text "            #($clock_period / 2) CLK = 1;"
    lappend text "            #($clock_period / 2) CLK = 0;"
    lappend text "        end"
    lappend text "        #($clock_period / 2) DIN = 0;"
    lappend text "        #(start + $len_fall - \$realtime) LEN = 0;"
    lappend text "    endtask"
    lappend text "" "    initial begin"
    lappend text "        #$reset_fall RST = 0;"
    lappend text "        load(6'd$frame, 0);"
    foreach setting $settings {
        lassign $setting code16 code8 time start end
        if {$time > 0} {
            lappend text "        #($time - \$realtime) TRIM16 = 3'd$code16; TRIM8 = 3'd$code8;"
        }
        lappend text "        #($start - \$realtime) \$display(\"tran %0d %0d %0d %.6f %.6f\", A, TRIM16, TRIM8, s21_db, s21_deg);"
    }
    lappend text "        TRIM16 = 3'd$centre; TRIM8 = 3'd$centre;"
    lappend text "        for (int state = 0; state < 64; state++) begin"
    lappend text "            load(state, 400 * (state + 1));"
    lappend text "            #10 \$display(\"ac %0d %0d %0d %.6f %.6f\", A, TRIM16, TRIM8, s21_db, s21_deg);"
    lappend text "        end"
    lappend text "        \$finish;"
    lappend text "    end"
    lappend text "endmodule"
    return [join $text \n]
}

# model results as dict {ac {state db ...} tran {index db ...}}
proc model::read_model {text} {
    variable settings
    variable centre
    variable frame
    set ac [dict create]
    set tran [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(ac|tran) (\d+) (\d+) (\d+) (\S+) (\S+)$} $line -> kind state code16 code8 db degrees]} {
            if {![string is double -strict $db] || $db ne $db || [string match -nocase *nan* $db]} {
                error "model: the model gave '$db' for $kind state $state"
            }
            if {$kind eq "ac"} {
                if {$code16 != $centre || $code8 != $centre} {
                    error "model: the model ran state $state at codes $code16/$code8"
                }
                dict set ac $state $db
            } else {
                set index [dict size $tran]
                lassign [lindex $settings $index] want16 want8
                if {$state != $frame || $code16 != $want16 || $code8 != $want8} {
                    error "model: the model's setting [expr {$index + 1}] is state $state at $code16/$code8,\
                           expected $frame at $want16/$want8"
                }
                dict set tran $index $db
            }
        }
    }
    if {[dict size $ac] != 64} {
        error "model: the model gave [dict size $ac] of the 64 states"
    }
    for {set state 0} {$state < 64} {incr state} {
        if {![dict exists $ac $state]} {
            error "model: the model gave no state $state"
        }
    }
    if {[dict size $tran] != [llength $settings]} {
        error "model: the model gave [dict size $tran] of the [llength $settings] trim settings"
    }
    return [dict create ac $ac tran $tran]
}

# |S21| in dB of the 64 core states
proc model::read_core {path} {
    variable centre
    set plots [rawfile::read $path]
    if {[llength $plots] != 64} {
        error "model: $path holds [llength $plots] runs, expected 64"
    }
    set result [dict create]
    set state 0
    foreach plot $plots {
        if {[smallsig::label $plot state] != $state || [smallsig::label $plot code16] != $centre
            || [smallsig::label $plot code8] != $centre} {
            error "model: run $state of $path is labelled otherwise"
        }
        dict set result $state [measure::db [lindex [rawfile::vector $plot s_2_1] 0]]
        incr state
    }
    return $result
}

# |S21| in dB at each trim setting, from the tone at RFOUT against the source's open-circuit voltage
proc model::read_tran {path} {
    variable settings
    variable frequency
    set plot [rawfile::plot [rawfile::read $path] "Transient*"]
    set times [rawfile::vector $plot time]
    set output [rawfile::vector $plot v(rfout)]
    set source [rawfile::vector $plot v(tone)]
    set result [dict create]
    set index 0
    foreach setting $settings {
        lassign $setting - - - start end
        set t0 [expr {$start * 1e-9}]
        set t1 [expr {$end * 1e-9}]
        set out [lindex [envelope::iq $times $output $frequency $t0 $t1] 0]
        set in [lindex [envelope::iq $times $source $frequency $t0 $t1] 0]
        if {!($in > 0.0) || !($out > 0.0)} {
            error "model: no tone in the window from $start ns"
        }
        dict set result $index [expr {20.0 * log10(2.0 * $out / $in)}]
        incr index
    }
    return $result
}

# {error label} of the largest |model - transistors| over comparisons {label model transistors ...}
proc model::worst {comparisons} {
    set errors {}
    set labels {}
    foreach {label model transistors} $comparisons {
        if {![string is double -strict $model] || ![string is double -strict $transistors]} {
            error "model: no value for $label"
        }
        lappend errors [expr {abs($model - $transistors)}]
        lappend labels $label
    }
    lassign [measure::worst $errors max] error where
    return [list $error [lindex $labels $where]]
}

# the model's printout from the bench in directory
proc model::run_model {root parameters directory} {
    set channel [open [file join $directory model_bench.sv] w]
    puts $channel [bench_text]
    close $channel
    set vvp [file join $directory model.vvp]
    set compile_log [file join $directory model_compile.log]
    set run_log [file join $directory model_run.log]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model cielo_step_model.sv] \
                    [file join $root rtl cielo_step_ctrl.sv] [file join $directory model_bench.sv] \
                    >& $compile_log} message]} {
        error "model: iverilog failed ($message); see $compile_log"
    }
    set status [catch {exec vvp -n $vvp +model_params=$parameters >& $run_log} message]
    set channel [open $run_log]
    set text [read $channel]
    close $channel
    if {$status} {
        if {[regexp -line {^FATAL: \S+ (.*)$} $text -> fatal]} {
            set message $fatal
        }
        error "model: the model run failed ($message); see $run_log"
    }
    if {[regexp -line {^.*(FATAL|ERROR|Error).*$} $text line]} {
        error "model: the model run reported '$line'; see $run_log"
    }
    return $text
}

proc model::simulate {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "model: ngspice failed on $deck ($message); see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    # A singular matrix at the first operating point is only a warning, since gmin
    # stepping then takes over, so the stops are looked for by name.
    if {[regexp -line {^.*(too small|Error|error:|Fatal|aborted|stepping failed).*$} $text line]} {
        error "model: ngspice reported '$line' on $deck; see $log"
    }
}

# NAME.sp written and simulated, in milliseconds
proc model::timed {name text} {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    set mark [clock milliseconds]
    simulate $name.sp $name.log
    return [expr {[clock milliseconds] - $mark}]
}

proc model::run {root} {
    variable settings
    set directory [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    environment PDK_ROOT
    set core [file join $root spice cielo_step_core.spice]

    cd $directory
    file delete -force core.raw tran.raw model.vvp model_run.log
    set start [clock milliseconds]
    set parameters [model_params::write $header $netlist $core $directory]
    set times [list params [expr {[clock milliseconds] - $start}]]

    # model in Icarus
    set model [read_model [run_model $root $parameters $directory]]

    # transistors: core AC, then the whole macro
    smallsig::spiceinit $directory
    lappend times ac [timed model_ac [ac_deck $core $header $netlist $vdd]]
    lappend times tran [timed model_tran [tran_deck $root $header $netlist $vdd]]

    set core_db [read_core core.raw]
    set tran_db [read_tran tran.raw]

    # comparisons
    set comparisons {}
    for {set state 0} {$state < 64} {incr state} {
        lappend comparisons "state $state" [dict get $model ac $state] [dict get $core_db $state]
    }
    set index 0
    foreach setting $settings {
        lassign $setting code16 code8
        lappend comparisons "trim [code_text $code16]/[code_text $code8]" \
            [dict get $model tran $index] [dict get $tran_db $index]
        incr index
    }
    lassign [worst [lrange $comparisons 0 [expr {3 * 64 - 1}]]] ac_error ac_where
    lassign [worst [lrange $comparisons [expr {3 * 64}] end]] tran_error tran_where
    lassign [worst $comparisons] error where

    set index 0
    foreach setting $settings {
        lassign $setting code16 code8
        set name tran_[code_text $code16]_[code_text $code8]
        puts [format "%s_db = %.4f" $name [dict get $tran_db $index]]
        puts [format "%s_model_db = %.4f" $name [dict get $model tran $index]]
        incr index
    }
    puts [format "core_state48_db = %.4f" [dict get $core_db 48]]
    puts [format "err_ac_max_db = %.4f" $ac_error]
    puts [format "err_tran_max_db = %.4f" $tran_error]
    puts [format "err_max_db = %.4f" $error]
    puts "err_max at $where (ac worst at $ac_where, transient worst at $tran_where)"
    puts "times in s: [join [lmap {name ms} $times {format "%s %.1f" $name [expr {$ms / 1000.0}]}] {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        puts stderr "usage: model.tcl"
        exit 2
    }
    if {[catch {model::run $root} message]} {
        puts stderr $message
        exit 1
    }
}
