#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# settle.tcl: wake time of Io from an ngspice wrdata file
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/settle.tcl FILE [-band 0.02] [-tail 2e-6]
# FILE holds the columns time, v(en) and i(vio), with a header line
# (set wr_singlescale, set wr_vecnames). Prints t_settle_us = ... , the time
# from EN's rising edge until Io stays within the band around its final value.

proc fail {message} {
    puts stderr "settle: $message"
    exit 1
}

proc read_columns {path names} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        fail "$path holds no waveform"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path has no column $name (header: $header)"
        }
        lappend indices $index
    }
    set columns [lrepeat [llength $names] {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path line $line_number: [llength $fields] fields, [llength $header] expected"
        }
        set column 0
        foreach index $indices {
            set value [lindex $fields $index]
            if {![string is double -strict $value]} {
                fail "$path line $line_number: '$value' is not a number"
            }
            lset columns $column [linsert [lindex $columns $column] end $value]
            incr column
        }
    }
    return $columns
}

# First rising crossing of half the signal's peak, interpolated
proc rising_edge {times values} {
    set peak [tcl::mathfunc::max {*}$values]
    if {$peak <= 0} {
        fail "EN never rises"
    }
    set level [expr {$peak / 2.0}]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        if {$before < $level && $after >= $level} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($level - $before) / ($after - $before) * ($t1 - $t0)}]
        }
    }
    fail "EN has no rising edge"
}

# Time average over the last tail seconds, by the trapezoid rule
proc tail_mean {times values tail} {
    set t_end [lindex $times end]
    set t_start [expr {$t_end - $tail}]
    if {$t_start <= [lindex $times 0]} {
        fail "the run is shorter than the averaging window"
    }
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $t_start} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$t0 < $t_start} {
            set v0 [expr {$v0 + ($v1 - $v0) * ($t_start - $t0) / ($t1 - $t0)}]
            set t0 $t_start
        }
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / $tail}]
}

# Last entry into the band after the edge, interpolated
proc settle_time {times values t_edge final band} {
    set limit [expr {abs($final) * $band}]
    set last_out -1
    for {set i 0} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < $t_edge} {
            continue
        }
        if {abs([lindex $values $i] - $final) > $limit} {
            set last_out $i
        }
    }
    if {$last_out < 0} {
        return $t_edge
    }
    if {$last_out == [llength $times] - 1} {
        fail "Io is still outside the band at the end of the run"
    }
    set t0 [lindex $times $last_out]
    set t1 [lindex $times [expr {$last_out + 1}]]
    set e0 [expr {abs([lindex $values $last_out] - $final) - $limit}]
    set e1 [expr {abs([lindex $values [expr {$last_out + 1}]] - $final) - $limit}]
    return [expr {$t0 + $e0 / ($e0 - $e1) * ($t1 - $t0)}]
}

# Main
set band 0.02
set tail 2e-6
set path ""
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments word]
    switch -- $word {
        -band { set arguments [lassign $arguments band] }
        -tail { set arguments [lassign $arguments tail] }
        default {
            if {$path ne ""} {
                fail "usage: settle.tcl FILE \[-band B\] \[-tail SECONDS\]"
            }
            set path $word
        }
    }
}
if {$path eq ""} {
    fail "usage: settle.tcl FILE \[-band B\] \[-tail SECONDS\]"
}
foreach {name value} [list band $band tail $tail] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "-$name must be a positive number"
    }
}

lassign [read_columns $path {time v(en) i(vio)}] times enable current
for {set i 1} {$i < [llength $times]} {incr i} {
    if {[lindex $times $i] < [lindex $times [expr {$i - 1}]]} {
        fail "$path: time runs backwards at sample $i"
    }
}
set t_edge [rising_edge $times $enable]
set final [tail_mean $times $current $tail]
if {$final <= 0} {
    fail "final Io is [format %.3g $final] A: no current delivered, or the probe is reversed"
}
set t_tail [expr {[lindex $times end] - $tail}]
set tail_values {}
foreach t $times value $current {
    if {$t >= $t_tail} {
        lappend tail_values $value
    }
}
set spread [expr {[tcl::mathfunc::max {*}$tail_values] - [tcl::mathfunc::min {*}$tail_values]}]
if {$spread > $band * $final} {
    fail "Io still moves by [format %.2g [expr {100.0 * $spread / $final}]]% in the last [format %.3g [expr {$tail * 1e6}]] us: not settled"
}
set t_settle [settle_time $times $current $t_edge $final $band]
puts [format "t_settle_us = %.4f" [expr {($t_settle - $t_edge) * 1e6}]]
