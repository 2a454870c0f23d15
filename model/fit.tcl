#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# fit.tcl: model parameters from the block runs of one corner
# ------------------------------------------------------------------------------
# Usage: tclsh model/fit.tcl DIR OUT
# Reads op.dat, cap.dat, inject.dat, amp.dat, load.dat, temp.dat, code.dat,
# line.dat, stab_core.log and stab_vi.log in DIR, writes defparam lines to OUT and
# prints each parameter as name = value.

proc fail {message} {
    puts stderr "fit: $message"
    exit 1
}

# Table with a header line, lines starting with # left out; returns a dict of
# column name to list of numbers
proc read_table {path columns {minimum_rows 1}} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [string trim [read $handle]] "\n"] {^\s*#}]
    close $handle
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $columns {
        if {[lsearch -exact $header $name] < 0} {
            fail "$path has no column $name (header: $header)"
        }
    }
    set table [dict create]
    foreach name $header {
        dict set table $name {}
    }
    set rows [expr {[llength $lines] - 1}]
    for {set row 1} {$row <= $rows} {incr row} {
        set fields [regexp -all -inline {\S+} [lindex $lines $row]]
        set where "$path line [expr {$row + 1}]"
        if {[llength $fields] != [llength $header]} {
            fail "$where: [llength $fields] fields against a header of [llength $header]"
        }
        foreach name $header value $fields {
            if {$name in $columns && ![string is double -strict $value]} {
                fail "$where: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    if {$rows < $minimum_rows} {
        fail "$path holds $rows rows, at least $minimum_rows needed"
    }
    return $table
}

# Figures printed as name = value in an ngspice log
proc read_figures {path names} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            fail "$path has no figure $name"
        }
        if {![string is double -strict $value]} {
            fail "$path: $name = '$value' is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Least squares polynomial of degree 1 or 2 in (x - x0); returns coefficients
proc polyfit {xs ys degree x0} {
    set n [llength $xs]
    if {$n <= $degree} {
        fail "$n points cannot fix a polynomial of degree $degree"
    }
    set size [expr {$degree + 1}]
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        set u [expr {$x - $x0}]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $u ** ($row + $column)}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $y * $u ** $row}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-300} {
            fail "singular fit: the points do not spread"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }
    return $coefficients
}

proc require_positive {name values} {
    foreach value $values {
        if {$value <= 0} {
            fail "$name holds $value, which must be positive"
        }
    }
}

# Linear interpolation in a table whose xs rise or fall; ends are held
proc interpolate {xs ys x} {
    set n [llength $xs]
    if {[lindex $xs 0] > [lindex $xs end]} {
        set xs [lreverse $xs]
        set ys [lreverse $ys]
    }
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $ys end]
    }
    for {set i 1} {$i < $n} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

proc require_monotonic {name xs} {
    set direction 0
    foreach previous [lrange $xs 0 end-1] next [lrange $xs 1 end] {
        set step [expr {$next > $previous ? 1 : ($next < $previous ? -1 : 0)}]
        if {$step == 0 || ($direction != 0 && $step != $direction)} {
            fail "$name does not rise or fall steadily"
        }
        set direction $step
    }
}

# Main
if {[llength $argv] != 2} {
    fail "usage: fit.tcl DIR OUT"
}
lassign $argv dir out

# Woken operating point
set op [read_table [file join $dir op.dat] {temp_c vdd_v vg_v vbg_v top_v io_a}]
set temperature [lindex [dict get $op temp_c] 0]
set supply [lindex [dict get $op vdd_v] 0]
set vg [lindex [dict get $op vg_v] 0]
set io [lindex [dict get $op io_a] 0]
require_positive "Io at the corner" $io
if {$vg <= 0 || $vg >= $supply} {
    fail "the woken gate line ($vg V) is not between VSS and VDD ($supply V)"
}

# Gate line and load filter from their admittances
set caps [read_table [file join $dir cap.dat] {freq_hz cap_f res_ohm} 2]
set vg_caps {}
set filter_taus {}
foreach node [dict get $caps node] cap [dict get $caps cap_f] res [dict get $caps res_ohm] {
    switch -- $node {
        vg  { lappend vg_caps $cap }
        vbl { lappend filter_taus [expr {$cap * $res}] }
        default { fail "cap.dat: unknown node $node" }
    }
}
if {[llength $vg_caps] == 0 || [llength $filter_taus] == 0} {
    fail "cap.dat needs rows for both vg and vbl"
}
require_positive "vg capacitance" $vg_caps
require_positive "filter time constant" $filter_taus

# Injector: mean current over the swept gate line
set inject [read_table [file join $dir inject.dat] {vg_v inject_a}]
require_positive "injector current" [dict get $inject inject_a]

# Loop gains
set core [read_figures [file join $dir stab_core.log] {ugb_mhz pm_deg}]
set vi [read_figures [file join $dir stab_vi.log] {ugb_mhz pm_deg}]
foreach {name figures} [list core $core vi $vi] {
    require_positive "$name loop crossover" [dict get $figures ugb_mhz]
    require_positive "$name loop phase margin" [dict get $figures pm_deg]
}

# Amplifier over the gate line: its small-signal slope at the woken vg and
# the largest current it returns when the core current is low
set amp [read_table [file join $dir amp.dat] {vg_v core_a amp_a vbp_v bias_a} 5]
set amp_vg [dict get $amp vg_v]
set amp_current [dict get $amp amp_a]
require_monotonic "amp.dat gate line" $amp_vg
require_positive "amplifier bias" [dict get $amp bias_a]
if {$vg <= [lindex $amp_vg 0] || $vg >= [lindex $amp_vg end]} {
    fail "amp.dat does not span the woken gate line ($vg V)"
}
set step 0.01
set amp_slope [expr {([interpolate $amp_vg $amp_current [expr {$vg + $step}]] -
                      [interpolate $amp_vg $amp_current [expr {$vg - $step}]]) / (2.0 * $step)}]
if {$amp_slope >= 0} {
    fail "amp.dat: the amplifier's current does not fall with the gate line (slope $amp_slope A/V)"
}
set restore_current 0.0
set restore_vg $vg
foreach point_vg $amp_vg current $amp_current {
    if {$point_vg > $vg && $current < $restore_current} {
        set restore_current $current
        set restore_vg $point_vg
    }
}
if {$restore_current >= 0} {
    fail "amp.dat: the amplifier returns no current above the woken gate line"
}
set large_signal_ratio [expr {sqrt($restore_current / ($restore_vg - $vg) / $amp_slope)}]

# Release of the second-stage load: VBL is pulled from VDD by the bias mirror
# during the injection, then relaxes through the filter; the loop leaves
# saturation once the load passes half the amplifier's floor bias
set load [read_table [file join $dir load.dat] {vbl_v load_a} 5]
require_monotonic "load.dat VBL" [dict get $load vbl_v]
set floor_bias [interpolate $amp_vg [dict get $amp bias_a] [lindex $amp_vg end]]
set vbl_woken [interpolate $amp_vg [dict get $amp vbp_v] $vg]
set vbl_release [interpolate [dict get $load load_a] [dict get $load vbl_v] [expr {0.5 * $floor_bias}]]
set inject_rate [expr {[mean [dict get $inject inject_a]] / [mean $vg_caps]}]
set inject_span [expr {($supply - $vg) / $inject_rate}]
set vbl_caps {}
foreach node [dict get $caps node] cap [dict get $caps cap_f] {
    if {$node eq "vbl"} {
        lappend vbl_caps $cap
    }
}
set charge 0.0
set steps 200
for {set i 0} {$i < $steps} {incr i} {
    set point_vg [expr {$supply - $inject_rate * $inject_span * ($i + 0.5) / $steps}]
    set charge [expr {$charge + [interpolate $amp_vg [dict get $amp bias_a] $point_vg] * $inject_span / $steps}]
}
set vbl_trip [expr {max($supply - $charge / [mean $vbl_caps], $vbl_woken)}]
if {$vbl_release <= $vbl_woken} {
    fail "load.dat: the release level ($vbl_release V) is not above the woken VBL ($vbl_woken V)"
}
if {$vbl_trip > $vbl_release} {
    set release_delay [expr {[mean $filter_taus] * log(($vbl_trip - $vbl_woken) / ($vbl_release - $vbl_woken))}]
} else {
    set release_delay 0.0
}

# Vbg and the string over temperature, at code 0111
set temps [read_table [file join $dir temp.dat] {temp_c vbg_v top_v io_a} 3]
require_positive "Io over temperature" [dict get $temps io_a]
lassign [polyfit [dict get $temps temp_c] [dict get $temps vbg_v] 2 27.0] vbg_27 vbg_tc1 vbg_tc2
set resistances {}
set offsets {}
foreach vbg [dict get $temps vbg_v] top [dict get $temps top_v] current [dict get $temps io_a] {
    lappend resistances [expr {$top / $current}]
    lappend offsets [expr {$top - $vbg}]
}
lassign [polyfit [dict get $temps temp_c] $resistances 2 27.0] resistance_27 slope curvature
set string_tc1 [expr {$slope / $resistance_27}]
set string_tc2 [expr {$curvature / $resistance_27}]
set top_offset [mean $offsets]

# Trim: a geometric step, fitted on ln(Io) against the code
set codes [read_table [file join $dir code.dat] {code io_a} 16]
require_positive "Io over codes" [dict get $codes io_a]
set logs {}
foreach current [dict get $codes io_a] {
    lappend logs [expr {log($current)}]
}
lassign [polyfit [dict get $codes code] $logs 1 7.0] log_centre log_step
set trim_step_ratio [expr {exp($log_step)}]

# Largest step of the table, for the record
set step_max 0.0
set previous {}
foreach code [dict get $codes code] current [dict get $codes io_a] {
    if {$previous ne ""} {
        set step [expr {abs($current / $previous - 1.0)}]
        if {$step > $step_max} {
            set step_max $step
        }
    }
    set previous $current
}

# Line regulation, relative to Io at the corner's supply
set line [read_table [file join $dir line.dat] {vdd_v io_a} 2]
lassign [polyfit [dict get $line vdd_v] [dict get $line io_a] 1 $supply] line_io line_slope
set line_regulation [expr {$line_slope / $line_io}]

# Parameters
set parameters [list \
    corner_temperature_c  $temperature \
    corner_supply         $supply \
    gate_line_drop        [expr {$supply - $vg}] \
    inject_current        [mean [dict get $inject inject_a]] \
    vg_capacitance        [mean $vg_caps] \
    core_unity_gain_hz    [expr {[dict get $core ugb_mhz] * 1e6}] \
    core_phase_margin_deg [dict get $core pm_deg] \
    filter_time_constant  [mean $filter_taus] \
    release_delay         $release_delay \
    large_signal_ratio    $large_signal_ratio \
    vi_unity_gain_hz      [expr {[dict get $vi ugb_mhz] * 1e6}] \
    vi_phase_margin_deg   [dict get $vi pm_deg] \
    vbg_27                $vbg_27 \
    vbg_tc1               $vbg_tc1 \
    vbg_tc2               $vbg_tc2 \
    top_offset            $top_offset \
    string_resistance_27  $resistance_27 \
    string_tc1            $string_tc1 \
    string_tc2            $string_tc2 \
    trim_step_ratio       $trim_step_ratio \
    line_regulation       $line_regulation]

if {[catch {open $out w} handle]} {
    fail "cannot write $out"
}
puts $handle "// Generated by model/fit.tcl from the block runs in $dir; do not edit."
foreach {name value} $parameters {
    puts $handle [format "defparam dut.%-22s = %.8g;" $name $value]
}
close $handle
foreach {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}
puts [format "trim_step_max_pct = %.4f" [expr {$step_max * 100.0}]]
puts [format "vbl_trip_v = %.4f" $vbl_trip]
puts [format "vbl_release_v = %.4f" $vbl_release]
puts [format "vbl_woken_v = %.4f" $vbl_woken]
puts [format "floor_bias_a = %.6g" $floor_bias]
