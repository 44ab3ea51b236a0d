# One RF switch, 100 um in 10 fingers, drains and sources joined on Metal3 and its gate
# fed through an rhigh as in the cells, extracted without wiring capacitance so that
# only the devices are compared.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/cases/rf_switch.tcl FOLDER

set folder [lindex $argv end]
cd $folder
drc off
cellname create rf_switch
load rf_switch
box 0um 0um 0um 0um
magic::gencell sg13g2::sg13_lv_rfnmos sw w 10 l 0.13 nf 10
select cell sw
lassign [box values] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
set y [expr {($y1 + $y2) / 2.0}]
select clear

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# even strips are drains, odd ones sources
for {set k 0} {$k <= 10} {incr k} {
    set sx [expr {$x + ($k - 5) * 0.51}]
    if {$k % 2 == 0} {set y1 [expr {$y + 1.5}]} else {set y1 [expr {$y - 4.5}]}
    rect via2 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] [expr {$y1 + 3.0}]
}
pin D metal3 [expr {$x - 2.8}] [expr {$y + 1.4}] [expr {$x + 2.8}] [expr {$y + 4.6}]
pin S metal3 [expr {$x - 2.8}] [expr {$y - 4.6}] [expr {$x + 2.8}] [expr {$y - 1.4}]
rect metal2 [expr {$x - 2.55}] [expr {$y + 5.075}] [expr {$x + 2.55}] [expr {$y + 5.365}]

# gate resistor above the switch
set length 6.655
set ry [expr {$y + 5.59 + 1.2 + $length / 2.0 + 0.99}]
box 0um 0um 0um 0um
magic::gencell sg13g2::rhigh rg w 0.5 l $length bar 0
select cell rg
lassign [box values] x1 y1 x2 y2
move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$ry - ($y2 - $y1) / 2.0}]]
select clear
rect metal2 [expr {$x - 0.18}] [expr {$y + 5.2}] [expr {$x + 0.18}] [expr {$ry - $length / 2.0 - 0.1}]
pin GD metal2 [expr {$x - 0.18}] [expr {$ry + $length / 2.0 + 0.1}] [expr {$x + 0.18}] [expr {$ry + $length / 2.0 + 1.0}]
pin B metal1 [expr {$x + 3.32 - 0.08}] [expr {$y - 1.0}] [expr {$x + 3.32 + 0.08}] [expr {$y + 1.0}]

save rf_switch
extract no capacitance
extract no coupling
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o rf_switch.spice
quit -noprompt
