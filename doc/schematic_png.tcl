#!/usr/bin/env tclsh
# Draws an xschem schematic as a PNG on white: tclsh doc/schematic_png.tcl SCH PNG [PIXELS_PER_UNIT]

lassign $argv schematic png scale
if {$png eq ""} {
    puts stderr "usage: tclsh doc/schematic_png.tcl SCH PNG \[PIXELS_PER_UNIT\]"
    exit 2
}
if {$scale eq ""} {set scale 0.8}
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set work [file join $root build schematic_png]
file mkdir [file join $work .xschem]

# extent of the sheet from its wires, instances and texts
set channel [open $schematic]
set text [read $channel]
close $channel
set xs {}
set ys {}
foreach {- x1 y1 x2 y2} [regexp -all -inline -line {^N (\S+) (\S+) (\S+) (\S+) } $text] {
    lappend xs $x1 $x2
    lappend ys $y1 $y2
}
foreach {- x y} [regexp -all -inline -line {^[CT] \{.*?\} (\S+) (\S+) } $text] {
    lappend xs $x
    lappend ys $y
}
set xs [lsort -real $xs]
set ys [lsort -real $ys]
# texts and symbol labels run to the right of and below their origin
set x1 [expr {[lindex $xs 0] - 150}]
set x2 [expr {[lindex $xs end] + 350}]
set y1 [expr {[lindex $ys 0] - 100}]
set y2 [expr {[lindex $ys end] + 150}]
set width [expr {int(($x2 - $x1) * $scale)}]
set height [expr {int(($y2 - $y1) * $scale)}]

set name [file rootname [file tail $png]]
set raw [file join $work $name.raw.svg]
set svg [file join $work $name.svg]
set env(HOME) $work
set env(XSCHEM_USER_LIBRARY_PATH) [file join $root cells]
exec xschem -q -x --rcfile $rcfile --tcl {set dark_colorscheme 0; set enable_layer(13) 0} \
    --command "xschem print svg $raw $width $height $x1 $y1 $x2 $y2; exit" $schematic >& [file join $work $name.log]
if {![file exists $raw]} {
    puts stderr "xschem drew no picture of $schematic (see [file join $work $name.log])"
    exit 1
}

# ImageMagick's SVG reader nests one graphic context per styled element and stops at a
# few hundred, so every class is written out as attributes of its element.
set channel [open $raw]
set drawing [read $channel]
close $channel
regexp {<style type="text/css">(.*?)</style>} $drawing -> style
set map {}
foreach {- class body} [regexp -all -inline {\.(l[0-9]+)\{([^\}]*)\}} $style] {
    set attributes {}
    foreach property [split $body ";"] {
        if {[regexp {^\s*([-a-z]+)\s*:\s*(.*?)\s*$} $property -> key value]} {
            lappend attributes "$key=\"$value\""
        }
    }
    lappend map "class=\"$class\"" [join $attributes " "]
}
regsub {<style type="text/css">.*?</style>} $drawing {} drawing
set drawing [string map $map $drawing]
set drawing [string map {"<text " "<text font-family=\"DejaVu Sans\" "} $drawing]
set channel [open $svg w]
puts -nonewline $channel $drawing
close $channel

exec magick $svg -background white -flatten -trim +repage -bordercolor white -border 20 \
    -colors 16 PNG8:$png
