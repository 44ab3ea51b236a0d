source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl merge_fingers.tcl]

set work [scratch merge]
set script [file join $::root tcl merge_fingers.tcl]

# one RF switch drawn and extracted by Magic, then merged
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
exec magic -dnull -noconsole -rcfile $rc [file join $::cases rf_switch.tcl] $work >& [file join $work magic.log]
exec [info nameofexecutable] $script [file join $work rf_switch.spice] [file join $work merged.spice]

# the fingers as signoff would simulate them without the merge
set channel [open [file join $work rf_switch.spice]]
set text [read $channel]
close $channel
regsub -line {^\.subckt rf_switch} $text {.subckt fingers} text
regsub -all -line {^(X\S+ .* sg13_lv_nmos .*)$} $text {\1 pre_layout=0 rfmode=1} text
set channel [open [file join $work fingers.spice] w]
puts $channel $text
close $channel

# Off at 8.4 GHz, drain driven and source grounded. The schematic's device is taken with
# pre_layout=0 like the extraction, since pre_layout=1 adds the model's own estimate of
# the finger wiring (6.4 fF across this switch), which an extraction brings itself.
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set channel [open [file join $work switch_ac.sp] w]
puts $channel "* one RF switch at 8.4 GHz, off
.lib [file join $models cornerMOSlv.lib] mos_tt
.lib [file join $models cornerRES.lib] res_typ
.include merged.spice
.include fingers.spice
.subckt schematic D S GD B
XM D G S B sg13_lv_nmos w=100u l=0.13u ng=10 m=1 rfmode=1 pre_layout=0
XR GD G B rhigh w=0.5u l=6.655u b=0 m=1
.ends
.control
ac lin 1 8.4e9 8.4e9
let omega = 2*pi*8.4e9
foreach n 1 2 3
  let series = imag(i(vs\$n))/omega*1e15
  let drain = imag(-i(vd\$n))/omega*1e15
  let loss = real(-i(vd\$n))*1e3
  echo \"case \$n \$&series \$&drain \$&loss\"
end
.endc"
foreach n {1 2 3} cell {rf_switch schematic fingers} {
    puts $channel "Vd$n d$n 0 dc 0 ac 1\nVs$n s$n 0 dc 0 ac 0\nX$n d$n s$n 0 0 $cell"
}
puts $channel ".end"
close $channel
set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc} {puts $channel "osdi [file join $osdi $model.osdi]"}
close $channel
set here [pwd]
cd $work
set output [exec ngspice -b switch_ac.sp 2>@1]
cd $here
foreach {- n series drain loss} [regexp -all -inline -line {^case (\d) (\S+) (\S+) (\S+)} $output] {
    set figure($n) [list $series $drain $loss]
}

# Series capacitance (fF), drain capacitance (fF) and drain conductance (mS) against the
# schematic's device. The series capacitance comes from the same device, so it must agree
# within 3%. The drain terms follow Magic's junction areas, which count each end strip
# whole (22 and 19 um2 against the model's own estimate for 10 fingers), so the drain
# capacitance reads 8% and its conductance 30% high, and they are held to 10% and 35%.
# The unmerged fingers read 24% low, 21% high and 72% low.
proc agrees {case} {
    lassign $::figure($case) series drain loss
    lassign $::figure(2) series0 drain0 loss0
    list [near $series $series0 [expr {0.03 * $series0}]] [near $drain $drain0 [expr {0.10 * $drain0}]] \
        [near $loss $loss0 [expr {0.35 * $loss0}]]
}

test merged-switch {the merged switch reads like the schematic's device at 8.4 GHz} -body {
    agrees 1
} -result {1 1 1}

test fingers-differ {the unmerged fingers fall outside the same tolerances} -body {
    agrees 3
} -result {0 0 0}

test hand-list {a hand-written finger list merges to the right ng, w and areas} -body {
    set text {.subckt cell RFA RFB G VDD VSS
X1 RFA g_rf RFB VSS sg13_lv_nmos ad=3p pd=10u as=1p ps=4u w=5u l=0.13u
X2 RFB g_rf RFA VSS sg13_lv_nmos ad=2p pd=8u as=1p ps=4u w=5u l=0.13u
X3 RFA g_rf RFB VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u
X4 VSS G g_drive VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u
X5 g_drive g_rf VSS rhigh l=2u w=0.5u
C1 RFA VSS 1.5f
.ends}
    set merged [merge::run $text]
    list [regexp -line {^X1 RFA g_rf RFB VSS sg13_lv_nmos w=15u l=0.13u ng=3 ad=5p as=4p pd=18u ps=16u pre_layout=0 rfmode=1$} $merged] \
        [regexp -line {^X4 VSS G g_drive VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u pre_layout=0$} $merged] \
        [regexp -line {^C1 RFA VSS 1.5f$} $merged] [regexp -line {^X5 g_drive g_rf VSS rhigh} $merged] \
        [regexp -all -line {^X[23] } $merged]
} -result {1 1 1 1 0}

test unit-switches {separate unit switches on the same nets stay separate devices} -body {
    set text {.subckt cell A B G VSS
X1 A gate B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X2 A gate B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X3 G gate VSS rhigh l=2u w=0.5u
.ends}
    regexp -all -line {^X1_[12] A gate B VSS sg13_lv_nmos w=1u l=0.13u ng=1 } [merge::run $text]
} -result 2

test missing-input {a missing input file fails} -body {
    exec [info nameofexecutable] $script [file join $work nothing.spice] [file join $work out.spice]
} -returnCodes error -match glob -result {*nothing.spice*}

test garbled-input {a garbled device line fails} -body {
    merge::run ".subckt cell A B G VSS\nX1 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u\n.ends"
} -returnCodes error -result {merge: X1 has no l}

test truncated-input {an input cut before its .ends fails} -body {
    merge::run ".subckt cell A B G VSS\nX1 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u"
} -returnCodes error -result {merge: no .ends in the input}

test merged-twice {a netlist merged already is refused} -body {
    merge::run ".subckt cell A B G VSS\nX1 A G B VSS sg13_lv_nmos w=10u l=0.13u ng=10 ad=3p as=3p pd=2u ps=2u\n.ends"
} -returnCodes error -result {merge: X1 is merged already (ng=10)}

cleanupTests
