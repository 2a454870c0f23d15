# ------------------------------------------------------------------------------
# core.tcl: bandgap core layout, pnp array and xhigh resistors
# ------------------------------------------------------------------------------
# Drawn in um. Writes core.gds into the working folder.

set pdk $::env(PDK_ROOT)/sky130A
addpath $pdk/libs.ref/sky130_fd_pr/mag

proc snapped {value} { return [expr {round($value*200.0)/200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc put_label {name layer x y {port 0}} {
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $name c $layer
    if {$port} { port make }
}

# Placed at (x, y) by its lower-left corner; returns the placed box in um
proc place {cell x y} {
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    getcell $cell
    set bbox {}
    foreach value [box values] { lappend bbox [expr {$value/200.0}] }
    return $bbox
}

# Tap ring: p diffusion with contacts, li and metal1, centred on the rectangle
proc tap_ring {x1 y1 x2 y2} {
    set half 0.25
    foreach {layer inset} {psd 0 li 0.04 metal1 0.06} {
        set h [expr {$half - $inset}]
        rect $layer [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}]
        rect $layer [expr {$x1-$h}] [expr {$y2-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
        rect $layer [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y2+$h}]
        rect $layer [expr {$x2-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
    }
    set c 0.085
    foreach type {psc mcon} {
        rect $type [expr {$x1+0.5}] [expr {$y1-$c}] [expr {$x2-0.5}] [expr {$y1+$c}]
        rect $type [expr {$x1+0.5}] [expr {$y2-$c}] [expr {$x2-0.5}] [expr {$y2+$c}]
        rect $type [expr {$x1-$c}] [expr {$y1+0.5}] [expr {$x1+$c}] [expr {$y2-0.5}]
        rect $type [expr {$x2-$c}] [expr {$y1+0.5}] [expr {$x2+$c}] [expr {$y2-0.5}]
    }
}

proc via1_at {x y} { rect via1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
proc via2_at {x y} { rect via2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }

# ------------------------------------------------------------------------------
# Resistor unit, drawn once
# ------------------------------------------------------------------------------
load core_unit -force
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_5p73 unit l 7.6 nx 1 guard 0
set unit_cell [lindex [cellname list children core_unit] 0]

load core -force
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Resistor floorplan
# ------------------------------------------------------------------------------
# Two rows of 37 units between end dummies. R1 sits at slots 12 and 24 of both
# rows; the other slots alternate R2a and R2b, starting with R2a in row 0 and
# R2b in row 1, so every resistor has its centroid on the array's centre line.
set slots       37
set r1_slots    {12 24}
set pitch_x     6.21
set unit_half_h 5.88
set head_inner  3.775
set head_outer  5.82
set head_half_w 2.845
set track_pitch 1.0
set spine_pitch 1.6

foreach row {0 1} {
    set first [expr {$row == 0 ? "A" : "B"}]
    set other [expr {$row == 0 ? "B" : "A"}]
    set k 0
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {$slot in $r1_slots} {
            set kind($row,$slot) R1
        } else {
            set kind($row,$slot) [expr {$k % 2 == 0 ? $first : $other}]
            incr k
        }
    }
}

# Chain order: R2a runs left to right in row 0 and back in row 1, R2b the
# other way round, R1 around the four centre slots
proc units_of {what row direction} {
    global kind slots
    set list {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {$kind($row,$slot) eq $what} { lappend list [list $row $slot] }
    }
    if {$direction eq "left"} { set list [lreverse $list] }
    return $list
}
set chain(A)  [concat [units_of A 0 right] [units_of A 1 left]]
set chain(B)  [concat [units_of B 1 right] [units_of B 0 left]]
set chain(R1) {{0 12} {0 24} {1 24} {1 12}}

set ends(A)   {VBG VA ra}
set ends(B)   {VBG VB rb}
set ends(R1)  {VB E2 r1_}

# Heads: unit i enters at the bottom when i is odd, at the top when even
set heads {}
foreach what {A B R1} {
    lassign $ends($what) start finish prefix
    set count [llength $chain($what)]
    set index 0
    foreach unit $chain($what) {
        incr index
        lassign $unit row slot
        set net_in  [expr {$index == 1 ? $start : "$prefix[expr {$index-1}]"}]
        set net_out [expr {$index == $count ? $finish : "$prefix$index"}]
        set side_in  [expr {$index % 2 ? "b" : "t"}]
        set side_out [expr {$index % 2 ? "t" : "b"}]
        lappend heads [list $net_in $row $slot $side_in] [list $net_out $row $slot $side_out]
    }
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
# Each net runs on one metal2 track in every channel it reaches; a net in more
# than one channel, or one that leaves the array, also gets a metal3 spine on
# the left, and its tracks run out to it.
set outside {VBG VA VB E2}
foreach head $heads {
    lassign $head net row slot side
    lappend net_heads($net) $head
    dict lappend channel_nets "$row,$side" $net
}
set spines {}
foreach net [lsort -dictionary [array names net_heads]] {
    set channels {}
    foreach head $net_heads($net) { lappend channels "[lindex $head 1],[lindex $head 3]" }
    if {[llength [lsort -unique $channels]] > 1 || $net in $outside} { lappend spines $net }
}
set spines [concat {E2 VA VB VBG} [lsearch -all -inline -not -regexp $spines {^(E2|VA|VB|VBG)$}]]

foreach channel [dict keys $channel_nets] {
    set intervals {}
    foreach net [lsort -unique [dict get $channel_nets $channel]] {
        set columns {}
        foreach head $net_heads($net) {
            lassign $head n row slot side
            if {"$row,$side" eq $channel} { lappend columns [expr {$slot + 1}] }
        }
        set columns [lsort -integer $columns]
        set low [expr {$net in $spines ? -1 : [lindex $columns 0]}]
        lappend intervals [list $low [lindex $columns end] $net]
    }
    set ends_at {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high net
        set track 0
        while {$track < [llength $ends_at] && [lindex $ends_at $track] >= $low} { incr track }
        if {$track == [llength $ends_at]} { lappend ends_at $high } else { lset ends_at $track $high }
        set track_of($channel,$net) $track
    }
    set track_count($channel) [llength $ends_at]
}

# Row centres from the channel heights
proc channel_depth {channel} {
    global track_count track_pitch
    return [expr {1.0 + $track_count($channel)*$track_pitch}]
}
set ring_y0 0.0
set row_y(0) [expr {$ring_y0 + 1.2 + [channel_depth 0,b] + $unit_half_h}]
set row_y(1) [expr {$row_y(0) + 2*$unit_half_h + [channel_depth 0,t] + 1.0 + [channel_depth 1,b]}]
set ring_y1 [expr {$row_y(1) + $unit_half_h + [channel_depth 1,t] + 1.2}]

# The pnp array sits left of the spines, its ring from x = 0
set pnp_pitch 8.0
set pnp_size  6.7
set gap [expr {$pnp_pitch - $pnp_size}]
set pnp_ring_x0 0.0
set pnp_x0 [expr {$pnp_ring_x0 + 1.0 + $gap/2}]
set pnp_ring_x1 [expr {$pnp_x0 + 5*$pnp_pitch - $gap/2 + 1.0}]
set spine_x0 [expr {$pnp_ring_x1 + 1.5}]
set ring_x0 [expr {$spine_x0 + [llength $spines]*$spine_pitch + 1.0}]
set column_x0 [expr {$ring_x0 + 1.5 + 2.865}]
set ring_x1 [expr {$column_x0 + ($slots + 1)*$pitch_x + 2.865 + 1.5}]
proc column_x {column} { global column_x0 pitch_x; return [expr {$column_x0 + $column*$pitch_x}] }

proc track_y {row side track} {
    global row_y unit_half_h track_pitch
    set offset [expr {$unit_half_h + 1.0 + $track*$track_pitch}]
    return [expr {$side eq "t" ? $row_y($row) + $offset : $row_y($row) - $offset}]
}

# ------------------------------------------------------------------------------
# Resistor units
# ------------------------------------------------------------------------------
foreach row {0 1} {
    for {set column 0} {$column <= $slots + 1} {incr column} {
        set x [column_x $column]
        place $unit_cell [expr {$x - 2.865}] [expr {$row_y($row) - $unit_half_h}]
    }

    # End dummies: both heads strapped to the ring
    foreach column [list 0 [expr {$slots + 1}]] ring_x [list $ring_x0 $ring_x1] {
        set x [column_x $column]
        foreach sign {1 -1} {
            set y1 [expr {$row_y($row) + $sign*$head_inner}]
            set y2 [expr {$row_y($row) + $sign*$head_outer}]
            rect metal1 [expr {min($x, $ring_x)}] [expr {min($y1,$y2)}] [expr {max($x, $ring_x)}] [expr {max($y1,$y2)}]
        }
    }
}

# ------------------------------------------------------------------------------
# Stubs and tracks
# ------------------------------------------------------------------------------
foreach head $heads {
    lassign $head net row slot side
    set x [column_x [expr {$slot + 1}]]
    set y [track_y $row $side $track_of($row,$side,$net)]
    set head_edge [expr {$side eq "t" ? $row_y($row) + $head_inner : $row_y($row) - $head_inner}]
    rect metal1 [expr {$x - 1.0}] [expr {min($head_edge, $y - 0.3)}] [expr {$x + 1.0}] [expr {max($head_edge, $y + 0.3)}]
    via1_at $x $y
    lappend track_columns($row,$side,$net) $x
}

foreach key [array names track_columns] {
    lassign [split $key ,] row side net
    set y [track_y $row $side $track_of($row,$side,$net)]
    set xs [lsort -real $track_columns($key)]
    set left [lindex $xs 0]
    if {$net in $spines} {
        set left [expr {$spine_x0 + ([lsearch $spines $net] + 0.5)*$spine_pitch}]
        via2_at $left $y
        lappend spine_ys($net) $y
    }
    rect metal2 [expr {$left - 0.3}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.25}]

    # Chain nodes carry the schematic's names: LVS merges the series units,
    # so only a label keeps ra1 and the rest for the benches' nodesets
    if {![string match {[A-Z]*} $net]} { put_label $net metal2 [expr {($left + [lindex $xs end])/2}] $y }
}

tap_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1

# ------------------------------------------------------------------------------
# PNP array
# ------------------------------------------------------------------------------
# 5x5 at an 8 um pitch: Q1 in the centre, the eight Q2 units around it and
# dummies on the outside. Collector and base rings are tied by li in every
# cell, and the gaps carry a li and metal1 mesh to VSS.
set pnp_cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set pnp_y0 [expr {($ring_y0 + $ring_y1)/2 - (5*$pnp_pitch - $gap)/2}]
set pnp_ring_y0 [expr {$pnp_y0 - $gap/2 - 1.0}]
set pnp_ring_y1 [expr {$pnp_y0 + 5*$pnp_pitch - $gap/2 + 1.0}]

for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {$pnp_x0 + $c*$pnp_pitch}]
        set y [expr {$pnp_y0 + $r*$pnp_pitch}]
        place $pnp_cell $x $y
        foreach {a b} {0.13 1.305 5.395 6.57} {
            rect li [expr {$x + $a}] [expr {$y + 3.0}] [expr {$x + $b}] [expr {$y + 3.7}]
        }
        set role [expr {$r == 2 && $c == 2 ? "Q1" : ($r >= 1 && $r <= 3 && $c >= 1 && $c <= 3 ? "Q2" : "D")}]
        set pnp_role($r,$c) $role
        if {$role eq "D"} {
            rect metal1 [expr {$x - $gap/2}] [expr {$y + 2.9}] [expr {$x + 3.35}] [expr {$y + 3.8}]
        }
    }
}

# Mesh in the gaps, out to the ring
for {set i 0} {$i <= 5} {incr i} {
    set x [expr {$pnp_x0 + $i*$pnp_pitch - $gap/2}]
    set y [expr {$pnp_y0 + $i*$pnp_pitch - $gap/2}]
    rect li [expr {$x - $gap/2 - 0.4}] $pnp_ring_y0 [expr {$x + $gap/2 + 0.4}] $pnp_ring_y1
    rect li $pnp_ring_x0 [expr {$y - $gap/2 - 0.4}] $pnp_ring_x1 [expr {$y + $gap/2 + 0.4}]
    rect metal1 [expr {$x - 0.4}] $pnp_ring_y0 [expr {$x + 0.4}] $pnp_ring_y1
    rect metal1 $pnp_ring_x0 [expr {$y - 0.4}] $pnp_ring_x1 [expr {$y + 0.4}]
    rect mcon [expr {$x - 0.085}] [expr {$pnp_ring_y0 + 0.5}] [expr {$x + 0.085}] [expr {$pnp_ring_y1 - 0.5}]
    rect mcon [expr {$pnp_ring_x0 + 0.5}] [expr {$y - 0.085}] [expr {$pnp_ring_x1 - 0.5}] [expr {$y + 0.085}]
}
tap_ring $pnp_ring_x0 $pnp_ring_y0 $pnp_ring_x1 $pnp_ring_y1

# Emitter buses in the gaps: Q2 of rows 1 and 3 away from the centre, Q2 of
# row 2 upwards, Q1 downwards
proc emitter_bus {net cells gap_row} {
    global pnp_x0 pnp_y0 pnp_pitch gap spine_x0 spine_pitch spines spine_ys
    set y [expr {$pnp_y0 + $gap_row*$pnp_pitch - $gap/2}]
    set left 1e9
    foreach c $cells {
        lassign $c r column
        set x [expr {$pnp_x0 + $column*$pnp_pitch + 3.35}]
        set ye [expr {$pnp_y0 + $r*$pnp_pitch + 3.35}]
        via1_at $x $ye
        rect metal2 [expr {$x - 0.5}] [expr {min($y, $ye) - 0.3}] [expr {$x + 0.5}] [expr {max($y, $ye) + 0.3}]
        set left [expr {min($left, $x - 0.5)}]
    }
    set right [expr {$spine_x0 + ([lsearch $spines $net] + 0.5)*$spine_pitch}]
    rect metal2 $left [expr {$y - 0.3}] [expr {$right + 0.3}] [expr {$y + 0.3}]
    via2_at $right $y
    lappend spine_ys($net) $y
}
emitter_bus E2 {{1 1} {1 2} {1 3}} 1
emitter_bus VA {{2 2}} 2
emitter_bus E2 {{2 1} {2 3}} 3
emitter_bus E2 {{3 1} {3 2} {3 3}} 4

# Spines
foreach net $spines {
    set x [expr {$spine_x0 + ([lsearch $spines $net] + 0.5)*$spine_pitch}]
    set ys [lsort -real $spine_ys($net)]
    rect metal3 [expr {$x - 0.4}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + 0.4}] [expr {[lindex $ys end] + 0.4}]
    set spine_x($net) $x
    set spine_top($net) [lindex $ys end]
}

# Both rings on one VSS
set tie_y [expr {$pnp_y0 + 2.5*$pnp_pitch - $gap/2}]
rect metal1 $pnp_ring_x1 [expr {$tie_y - 1.0}] $ring_x0 [expr {$tie_y + 1.0}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net {VBG VA VB} {
    put_label $net metal3 $spine_x($net) $spine_top($net) 1
}
put_label E2 metal3 $spine_x(E2) $spine_top(E2)
put_label VSS metal1 [expr {($ring_x0 + $ring_x1)/2}] $ring_y1 1

select top cell
puts "core size [box values]"
gds write core.gds
quit -noprompt
