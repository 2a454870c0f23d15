# ------------------------------------------------------------------------------
# schematic_svg.tcl: drawn schematic to SVG, run inside xschem
# ------------------------------------------------------------------------------
# Usage: xschem -q -x --tcl 'set svg_out doc/NAME_schematic.svg'
#            --script scripts/schematic_svg.tcl cells/NAME.sch
# xschem's zoom_full leaves the texts out in batch mode, so the area is taken
# from the coordinates in the file, with room on the right for device texts.

set margin       60
set right_margin 260
set pixels       0.6

set handle [open [xschem get schname]]
set xs {}
set ys {}
foreach line [split [read $handle] "\n"] {
    switch -regexp -matchvar match -- $line {
        {^N (\S+) (\S+) (\S+) (\S+) } {
            lappend xs [lindex $match 1] [lindex $match 3]
            lappend ys [lindex $match 2] [lindex $match 4]
        }
        {^[CT] \{[^\}]*\} (\S+) (\S+) } {
            lappend xs [lindex $match 1]
            lappend ys [lindex $match 2]
        }
    }
}
close $handle
if {![llength $xs]} {
    puts stderr "schematic_svg: nothing drawn in [xschem get schname]"
    exit 1
}

set x1 [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
set y1 [expr {[tcl::mathfunc::min {*}$ys] - $margin}]
set x2 [expr {[tcl::mathfunc::max {*}$xs] + $right_margin}]
set y2 [expr {[tcl::mathfunc::max {*}$ys] + $margin}]
set width  [expr {round(($x2 - $x1) * $pixels)}]
set height [expr {round(($y2 - $y1) * $pixels)}]
xschem print svg $svg_out $width $height $x1 $y1 $x2 $y2
