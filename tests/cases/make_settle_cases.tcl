#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# make_settle_cases.tcl: types out the settle-time test waveforms
# ------------------------------------------------------------------------------
# Writes the settle_*.dat files beside it. Each is a wrdata-style table with
# the columns time, v(en) and i(vio), 10 ns apart.

set here [file dirname [info script]]
set step 10e-9
set stop 30e-6

proc enable_high {t rise} {
    if {$t < $rise} { return 0.0 }
    if {$t < $rise + 10e-9} { return [expr {3.3 * ($t - $rise) / 10e-9}] }
    return 3.3
}

proc write_case {name body} {
    global here step stop
    set handle [open [file join $here $name] w]
    puts $handle " time            v(en)           i(vio)"
    set count [expr {int(round($stop / $step))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * $step}]
        lassign [apply $body $t] enable current
        puts $handle [format " %.8e  %.8e  %.8e" $t $enable $current]
    }
    close $handle
}

# First-order rise: answer 0.2 us + 0.5 us * ln(50) = 2.156 us
write_case settle_exp.dat {{t} {
    set en [enable_high $t 1e-6]
    set io [expr {$t < 1.2e-6 ? 0.0 : 16e-6 * (1 - exp(-($t - 1.2e-6) / 0.5e-6))}]
    list $en $io
}}

# EN falls before it rises: the time counts from the rising edge, answer 2.156 us
write_case settle_falling_first.dat {{t} {
    if {$t < 0.5e-6} {
        set en 3.3
    } else {
        set en [enable_high $t 2e-6]
    }
    set io [expr {$t < 2.2e-6 ? 0.0 : 16e-6 * (1 - exp(-($t - 2.2e-6) / 0.5e-6))}]
    list $en $io
}}

# Overshoot, then a smaller undershoot that ends at 5 us: answer 4.0 us
write_case settle_over_under.dat {{t} {
    set en [enable_high $t 1e-6]
    if {$t < 1e-6} {
        set io 0.0
    } elseif {$t < 3e-6} {
        set io [expr {16e-6 * 1.05}]
    } elseif {$t < 5e-6} {
        set io [expr {16e-6 * 0.97}]
    } else {
        set io 16e-6
    }
    list $en $io
}}

# The same in the other order: answer 4.0 us
write_case settle_under_over.dat {{t} {
    set en [enable_high $t 1e-6]
    if {$t < 1e-6} {
        set io 0.0
    } elseif {$t < 3e-6} {
        set io [expr {16e-6 * 0.95}]
    } elseif {$t < 5e-6} {
        set io [expr {16e-6 * 1.03}]
    } else {
        set io 16e-6
    }
    list $en $io
}}

# Probe reversed: Io comes out negative, which must fail
write_case settle_reversed.dat {{t} {
    set en [enable_high $t 1e-6]
    set io [expr {$t < 1.2e-6 ? 0.0 : -16e-6 * (1 - exp(-($t - 1.2e-6) / 0.5e-6))}]
    list $en $io
}}

# Still rising at the end of the run, which must fail
write_case settle_late.dat {{t} {
    set en [enable_high $t 1e-6]
    set io [expr {$t < 1.2e-6 ? 0.0 : 16e-6 * (1 - exp(-($t - 1.2e-6) / 200e-6))}]
    list $en $io
}}

# Slow enough to look flat at the end, but still moving: must fail
write_case settle_slow.dat {{t} {
    set en [enable_high $t 1e-6]
    set io [expr {$t < 1.2e-6 ? 0.0 : 16e-6 * (1 - exp(-($t - 1.2e-6) / 20e-6))}]
    list $en $io
}}

# EN never rises, which must fail
write_case settle_no_edge.dat {{t} {
    list 0.0 16e-6
}}

# A garbled number and a missing column, which must fail
set handle [open [file join $here settle_exp.dat] r]
set lines [split [string trim [read $handle]] "\n"]
close $handle
set fields [regexp -all -inline {\S+} [lindex $lines 500]]
set garbled [lreplace $lines 500 500 " [lindex $fields 0]  [lindex $fields 1]  1.6e-O5"]
set handle [open [file join $here settle_garbled.dat] w]
puts $handle [join $garbled "\n"]
close $handle
set handle [open [file join $here settle_no_column.dat] w]
puts $handle " time            v(en)"
foreach line [lrange $lines 1 end] {
    puts $handle [join [lrange [regexp -all -inline {\S+} $line] 0 1] "  "]
}
close $handle
