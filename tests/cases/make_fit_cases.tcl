#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# make_fit_cases.tcl: types out the model fit's test inputs
# ------------------------------------------------------------------------------
# Writes one folder fit_NAME beside it for each case, holding the block-run
# tables and loop-gain logs that model/fit.tcl reads. The nominal case is
# built from exact polynomials, so the fit must return their coefficients.

set here [file dirname [info script]]

proc write_file {folder name text} {
    global here
    file mkdir [file join $here $folder]
    set handle [open [file join $here $folder $name] w]
    puts -nonewline $handle $text
    close $handle
}

# Vbg 1.2 V + 10 uV/C - 0.2 uV/C^2, TOP 3 mV lower, R 75 kOhm (1 + 200 ppm/C + 1 ppm/C^2)
proc temp_table {} {
    set text "temp_c vbg_v top_v io_a\n"
    foreach t {-40 -7 27 60 93 125} {
        set dt [expr {$t - 27.0}]
        set vbg [expr {1.2 + 1e-5 * $dt - 2e-7 * $dt * $dt}]
        set top [expr {$vbg - 0.003}]
        set resistance [expr {75e3 * (1 + 2e-4 * $dt + 1e-6 * $dt * $dt)}]
        append text [format "%d %.9g %.9g %.9g\n" $t $vbg $top [expr {$top / $resistance}]]
    }
    return $text
}

# Io 15 uA at code 7, each step the ratio given, or a step of its own at one code
proc code_table {ratio {odd_code -1} {odd_ratio 1.0}} {
    set text "code io_a\n"
    set current [expr {15e-6 / $ratio ** 7}]
    for {set code 0} {$code < 16} {incr code} {
        if {$code > 0} {
            set step [expr {$code == $odd_code ? $odd_ratio : $ratio}]
            set current [expr {$current * $step}]
        }
        append text [format "%d %.9g\n" $code $current]
    }
    return $text
}

# Io 15 uA at 3.3 V, rising 0.1% per volt
proc line_table {} {
    set text "vdd_v io_a\n"
    foreach supply {2.7 3.3 3.6} {
        append text [format "%.1f %.9g\n" $supply [expr {15e-6 * (1 + 1e-3 * ($supply - 3.3))}]]
    }
    return $text
}

proc write_case {folder args} {
    set files [dict create \
        op.dat         "vdd_v vg_v vbg_v top_v drive_v io_a core_a\n3.3 1.9 1.2 1.197 1.45 1.5e-05 5e-06\n" \
        cap.dat        "node freq_hz cap_f res_ohm\nvg 5e6 3.5e-12 0\nvg 2e7 3.5e-12 0\nvbl 2000 5e-13 2e6\nvbl 20000 5e-13 2e6\n" \
        inject.dat     "vg_v inject_a\n3.1 3.0e-05\n2.9 3.4e-05\n" \
        temp.dat       [temp_table] \
        code.dat       [code_table 1.02] \
        line.dat       [line_table] \
        stab_core.log  "i_core = 5e-06\nugb_mhz = 0.25\npm_deg = 60\n" \
        stab_vi.log    "pm_deg = 55\nugb_mhz = 5.5\ndc_gain_db = 49\n"]
    foreach {name text} $args {
        if {$text eq "absent"} {
            dict unset files $name
        } else {
            dict set files $name $text
        }
    }
    global here
    file delete -force [file join $here $folder]
    file mkdir [file join $here $folder]
    dict for {name text} $files {
        write_file $folder $name $text
    }
}

# Exact polynomials: every coefficient is known
write_case fit_nominal

# Unequal trim steps: a 3% step at the first or at the last code, and a 3% fall
write_case fit_step_first code.dat [code_table 1.02 1 1.03]
write_case fit_step_last  code.dat [code_table 1.02 15 1.03]
write_case fit_step_fall  code.dat [code_table 1.02 8 [expr {1 / 1.03}]]

# Inputs that must stop the fit
write_case fit_missing_line line.dat absent
write_case fit_garbled_temp temp.dat [string map {"1.1984322" "1.19x4322"} [temp_table]]
write_case fit_no_codes     code.dat "code io_a\n"
write_case fit_no_margin    stab_core.log "i_core = 5e-06\nugb_mhz = 0.25\n"
write_case fit_negative_cap cap.dat "node freq_hz cap_f res_ohm\nvg 5e6 -3.5e-12 0\nvbl 2000 5e-13 2e6\n"
