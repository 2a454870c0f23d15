#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# make_record_cases.tcl: types out the model-record test tables
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
set temperatures {-40 -25 -10 5 20 35 50 65 80 95 110 125}

proc write_lines {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Io tables: 12 temperatures, 3 supplies, 16 codes, steps of 1.97%
proc io_lines {scale} {
    global temperatures
    set lines [list "temp_c vdd_v code io_ua"]
    foreach t $temperatures {
        foreach supply {2.7 3.3 3.6} {
            for {set code 0} {$code < 16} {incr code} {
                set io [expr {$scale * 13.82 * pow(1.0197, $code) * (1 + 2e-5 * ($t - 27))}]
                lappend lines [format "%g %g %d %.4f" $t $supply $code $io]
            }
        }
    }
    return $lines
}

# A first-order wake from 0.5 us, and a flat wake time over ramps
proc wake_lines {final} {
    set lines [list "time_us io_ua"]
    for {set n 0} {$n <= 200} {incr n} {
        set t [expr {$n * 0.1 - 1.0}]
        set io [expr {$t < 0.5 ? 0.0 : $final * (1 - exp(-($t - 0.5) / 1.5))}]
        lappend lines [format "%.2f %.4f" $t $io]
    }
    return $lines
}

foreach corner {tt ss_cold ff_hot} scale {1.0 0.866 1.157} {
    write_lines [file join $here records_good io_$corner.dat] [io_lines $scale]
    write_lines [file join $here records_good wake_$corner.dat] [wake_lines [expr {15.84 * $scale}]]
    write_lines [file join $here records_good wake_ramp_$corner.dat] {"ramp_s wake_us" "1e-4 6.0" "1e-3 6.0"}
    write_lines [file join $here records_bench wake_$corner.dat] [wake_lines [expr {15.84 * $scale}]]
}

# Broken tables, each at the first corner read
set good [io_lines 1.0]
write_lines [file join $here records_bad_header io_tt.dat] [lreplace $good 0 0 "temp vdd code io"]
write_lines [file join $here records_short io_tt.dat] [lrange $good 0 end-1]
write_lines [file join $here records_garbled io_tt.dat] [lreplace $good 100 100 "35 3.3 7 1.6e-O1"]
