# ------------------------------------------------------------------------------
# amp_pair.tcl: error amplifier input pair, common centroid
# ------------------------------------------------------------------------------
# Run by make in build/layout; writes amp_pair.gds there.

# Placement
# One row of ten 20/15 fingers: a dummy at each end and the halves as
# A B B A A B B A, so both halves share a centroid at the middle of the row.
set order  {dummy A B B A A B B A dummy}
set pitch  16.4
set half_x 7.97
set half_y 10.50

# Finger geometry from the generator, relative to a finger's centre
set strip_inner 7.53
set strip_outer 7.76
set gate_contact_y 10.205
set diff_y 10.0

# Rails, y of bottom and top edges
set rails {
    G1  7.5    8.5
    D1  3.5    5.0
    S  -0.75   0.75
    D2 -5.0   -3.5
    G2 -8.5   -7.5
}

# Tap ring, inner edges 0.4 um clear of diffusion and poly
set ring_y     10.9
set ring_width 0.29

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc rail_span {name} {
    global rails
    foreach {net low high} $rails {
        if {$net eq $name} { return [list $low $high] }
    }
    error "no rail $name"
}

# Via from a finger's metal1 strip to a rail
proc strip_via {x rail} {
    lassign [rail_span $rail] low high
    rect metal1 [expr {$x - 0.19}] [expr {$low - 0.03}] [expr {$x + 0.19}] [expr {$high + 0.03}]
    rect via1   [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
}

load amp_pair
snap internal

# Fingers
set count [llength $order]
for {set index 0} {$index < $count} {incr index} {
    set x [expr {$index * $pitch}]
    box [expr {$x - $half_x}]um [expr {-$half_y}]um [expr {$x - $half_x}]um [expr {-$half_y}]um
    magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 finger$index \
        w 20 l 15 nf 1 guard 0 topc 1 botc 1
}

# Rails over the inner eight fingers
set rail_left  [expr {1 * $pitch - $strip_outer - 0.5}]
set rail_right [expr {($count - 2) * $pitch + $strip_outer + 0.5}]
foreach {net low high} $rails {
    rect metal2 $rail_left $low $rail_right $high
}

# Source on the left strip and drain on the right strip of every finger
set side(A) {G1 D1}
set side(B) {G2 D2}
for {set index 1} {$index < $count - 1} {incr index} {
    set x [expr {$index * $pitch}]
    set centre [expr {($strip_inner + $strip_outer) / 2}]
    lassign $side([lindex $order $index]) gate drain
    strip_via [expr {$x - $centre}] S
    strip_via [expr {$x + $centre}] $drain

    # Gate stub from the contact nearest its rail
    lassign [rail_span $gate] low high
    if {$gate eq "G1"} {
        rect metal1 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$gate_contact_y + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.5}] [expr {-$gate_contact_y - 0.1}] [expr {$x + 0.5}] $high
    }
    rect metal1 [expr {$x - 0.53}] [expr {$low - 0.03}] [expr {$x + 0.53}] [expr {$high + 0.03}]
    rect via1 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
}

# Tap ring
set ring_left   [expr {-$half_x - 0.4}]
set ring_right  [expr {($count - 1) * $pitch + $half_x + 0.4}]
set ring_bottom [expr {-$ring_y - $ring_width}]
set ring_top    [expr {$ring_y + $ring_width}]
set inset 0.06
foreach {x1 y1 x2 y2} [list \
        [expr {$ring_left - $ring_width}] $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom [expr {$ring_right + $ring_width}] $ring_top \
        $ring_left $ring_bottom $ring_right [expr {-$ring_y}] \
        $ring_left $ring_y $ring_right $ring_top] {
    rect mvnsubdiff $x1 $y1 $x2 $y2
    rect locali     $x1 $y1 $x2 $y2
    rect metal1     $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        [expr {$ring_left - $ring_width + $inset}] [expr {$ring_bottom + 0.12}] \
        [expr {$ring_left - $inset}] [expr {$ring_top - 0.12}] \
        [expr {$ring_right + $inset}] [expr {$ring_bottom + 0.12}] \
        [expr {$ring_right + $ring_width - $inset}] [expr {$ring_top - 0.12}] \
        [expr {$ring_left + 0.2}] [expr {$ring_bottom + $inset}] \
        [expr {$ring_right - 0.2}] [expr {-$ring_y - $inset}] \
        [expr {$ring_left + 0.2}] [expr {$ring_y + $inset}] \
        [expr {$ring_right - 0.2}] [expr {$ring_top - $inset}]] {
    rect mvnsubdiffcont $x1 $y1 $x2 $y2
    rect viali          $x1 $y1 $x2 $y2
}

# Dummies tied to the well: both strips, and the gate to the ring
foreach index [list 0 [expr {$count - 1}]] {
    set x [expr {$index * $pitch}]
    set outer [expr {$index == 0 ? $ring_left - $ring_width : $ring_right + $ring_width}]
    rect metal1 [expr {min($outer, $x - $strip_outer)}] -1.0 [expr {max($outer, $x + $strip_outer)}] 1.0
    rect metal1 [expr {$x - 0.5}] $gate_contact_y [expr {$x + 0.5}] $ring_top
    rect metal1 [expr {$x - 0.5}] $ring_bottom [expr {$x + 0.5}] [expr {-$gate_contact_y}]
}

# N-well around the ring
set well 0.33
rect nwell [expr {$ring_left - $ring_width - $well}] [expr {$ring_bottom - $well}] \
    [expr {$ring_right + $ring_width + $well}] [expr {$ring_top + $well}]

# Ports on metal
set port_x [expr {($count - 1) * $pitch / 2}]
set index 1
foreach {net low high} $rails {
    box ${port_x}um ${low}um ${port_x}um ${high}um
    label $net c metal2
}
box [expr {-$strip_outer - 0.5}]um 0um [expr {-$strip_outer - 0.5}]um 0um
label NW c metal1
foreach net {G1 G2 D1 D2 S NW} {
    port $net make $index
    incr index
}

# Checks and output
select top cell
drc catchup
drc check
puts "drc_count = [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC $why : [llength $boxes] : [lrange $boxes 0 1]" }
gds write amp_pair.gds
quit -noprompt
