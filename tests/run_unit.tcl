#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run_unit.tcl: tests of the project's own measurement scripts
# ------------------------------------------------------------------------------
# Exits 1 when a case fails that is not on the known-miss list below.

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set settle [file join $root scripts settle.tcl]
set fit [file join $root model fit.tcl]
set table_script [file join $root scripts datasheet_table.tcl]
set plot_script [file join $root scripts plot_data.tcl]

# Case table: name, input, expected figure (or "fail"), relative tolerance
set settle_cases {
    exp_first_order      settle_exp.dat            2.156  0.01
    falling_edge_first   settle_falling_first.dat  2.156  0.01
    over_then_under      settle_over_under.dat     4.0    0.01
    under_then_over      settle_under_over.dat     4.0    0.01
    probe_reversed       settle_reversed.dat       fail   0
    still_rising_at_end  settle_late.dat           fail   0
    slow_tail            settle_slow.dat           fail   0
    no_rising_edge       settle_no_edge.dat        fail   0
    garbled_number       settle_garbled.dat        fail   0
    missing_column       settle_no_column.dat      fail   0
    missing_file         settle_absent.dat         fail   0
}

# Fit cases: name, input folder, expected parameters (or "fail"), relative tolerance
set fit_cases {
    nominal        fit_nominal        {corner_temperature_c 85 gate_line_drop 1.4 inject_current 32e-6 vg_capacitance 3.5e-12
                                       filter_time_constant 1e-6 core_unity_gain_hz 250e3
                                       core_phase_margin_deg 60 vi_unity_gain_hz 5.5e6
                                       vbg_27 1.2 vbg_tc1 1e-5 vbg_tc2 -2e-7 top_offset -0.003
                                       string_resistance_27 75e3 string_tc1 2e-4 string_tc2 1e-6
                                       trim_step_ratio 1.02 line_regulation 1e-3
                                       trim_step_max_pct 2.0
                                       large_signal_ratio 0.77459667 release_delay 0.39147905e-6
                                       vbl_trip_v 2.6875 vbl_release_v 2.4}                 0.001
    step_first     fit_step_first     {trim_step_max_pct 3.0}                               0.001
    step_last      fit_step_last      {trim_step_max_pct 3.0}                               0.001
    step_fall      fit_step_fall      {trim_step_max_pct 2.9126}                            0.001
    missing_file   fit_missing_line   fail                                                  0
    garbled_number fit_garbled_temp   fail                                                  0
    no_data        fit_no_codes       fail                                                  0
    missing_figure fit_no_margin      fail                                                  0
    negative_cap   fit_negative_cap   fail                                                  0
    no_amp         fit_no_amp         fail                                                  0
    garbled_load   fit_garbled_load   fail                                                  0
}

# Model cases on the nominal fit: figure, expected value, relative tolerance.
# The injection is C 1.4 V / I in 1 ns steps; Io is Vbg less 3 mV over R at
# the corner's 85 C, and the static rows add the code and supply terms.
set model_cases {
    inject_time    inject_us          0.154     0.01
    wake_io        io_ua              15.7235   0.001
    static_cold    {-40.0 3.60 15}    18.8488   0.0005
    static_hot     {125.0 2.70 0}     13.4812   0.0005
}

# Cases known to fail, with the reason; they are run and reported, and do not fail the suite
set known_misses {}

proc run_settle {path} {
    global settle
    if {[catch {exec tclsh $settle $path 2>@1} output]} {
        return [list fail $output]
    }
    if {![regexp {t_settle_us = ([-0-9.eE+]+)} $output -> value]} {
        return [list fail "no figure in: $output"]
    }
    return [list ok $value]
}

set passed 0
set failed 0
set missed 0

# One line for each case; a listed miss does not fail the suite
proc report {script name good seen} {
    global passed failed missed known_misses
    if {$good} {
        incr passed
        puts [format "pass  %-6s %-20s %s" $script $name $seen]
    } elseif {[dict exists $known_misses $name]} {
        incr missed
        puts [format "miss  %-6s %-20s %s (listed: %s)" $script $name $seen [dict get $known_misses $name]]
    } else {
        incr failed
        puts [format "FAIL  %-6s %-20s %s" $script $name $seen]
    }
}
foreach {name input expected tolerance} $settle_cases {
    lassign [run_settle [file join $cases $input]] status value
    if {$expected eq "fail"} {
        set good [expr {$status eq "fail"}]
        set seen [expr {$status eq "fail" ? "failed as it must" : "gave $value"}]
    } else {
        set good [expr {$status eq "ok" && abs($value - $expected) <= $tolerance * abs($expected)}]
        set seen [expr {$status eq "ok" ? "$value (expected $expected)" : "failed: $value"}]
    }
    report settle $name $good $seen
}

proc run_fit {folder} {
    global fit
    set out [file join [file dirname $folder] fit_test_params.svh]
    set status [catch {exec tclsh $fit $folder $out 2>@1} output]
    file delete -force $out
    if {$status} {
        return [list fail $output]
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list ok $figures]
}

foreach {name input expected tolerance} $fit_cases {
    lassign [run_fit [file join $cases $input]] status value
    if {$expected eq "fail"} {
        set good [expr {$status eq "fail"}]
        set seen [expr {$good ? "failed as it must" : "gave a fit"}]
    } elseif {$status ne "ok"} {
        set good 0
        set seen "failed: $value"
    } else {
        set good 1
        set seen "all [expr {[llength $expected] / 2}] parameters within [expr {$tolerance * 100}]%"
        foreach {parameter wanted} $expected {
            if {![dict exists $value $parameter]} {
                set good 0
                set seen "no $parameter"
                break
            }
            set got [dict get $value $parameter]
            if {abs($got - $wanted) > $tolerance * abs($wanted)} {
                set good 0
                set seen "$parameter = $got (expected $wanted)"
                break
            }
        }
    }
    report fit $name $good $seen
}

# The model on the nominal fit, compiled and run in build/unit
set unit_dir [file join $root build unit]
file mkdir $unit_dir
set model_figures [dict create]
set model_error ""
if {[catch {
    exec tclsh $fit [file join $cases fit_nominal] [file join $unit_dir hurvane_params.svh]
    exec iverilog -g2012 -I $unit_dir -o [file join $unit_dir hurvane.vvp] \
        [file join $root model hurvane.sv] [file join $root model hurvane_tb.sv]
    set output [exec vvp -n [file join $unit_dir hurvane.vvp] +mode=wake]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set model_figures $name $value
    }
    set static [file join $unit_dir io_static.dat]
    exec vvp -n [file join $unit_dir hurvane.vvp] +mode=static +out=$static
    set handle [open $static r]
    foreach line [lrange [split [string trim [read $handle]] "\n"] 1 end] {
        dict set model_figures [lrange $line 0 2] [lindex $line 3]
    }
    close $handle
} message]} {
    set model_error $message
}
foreach {name figure expected tolerance} $model_cases {
    if {$model_error ne ""} {
        report model $name 0 "failed: $model_error"
    } elseif {![dict exists $model_figures $figure]} {
        report model $name 0 "no figure $figure"
    } else {
        set value [dict get $model_figures $figure]
        set good [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
        report model $name $good "$value (expected $expected)"
    }
}

# Datasheet table: inputs, then row, column and expected cell (or "fail").
# Where a worst is picked, the two values come in both orders.
set table_cases {
    known_table      {-pending datasheet_pending datasheet_known.csv}
                     {vbg_drift tt 7.167  vbg_drift ff_hot 6.68  vbg_drift status met
                      idd tt 53  idd ss_cold {}  idd status met
                      core_pm ss_cold 44  core_pm status missed
                      wake_fast status {missed, stretch: the core loop's*}
                      inject_pulses_low_supply ff_hot 1  inject_pulses_low_supply tt {}
                      inject_pulses_low_supply unit {pulses, 2.7 V}
                      line_reg status {not in this run}  model_wake status {pending: *}
                      wake_mc unit {us, 10 samples}  io_typ limit {15.52 to 16.48}
                      inject_pulses limit {exactly 1}  core_pm limit {≥ 45}
                      vbg_mismatch tt 0.006139  vbg_mismatch status met
                      idd parameter {supply current with Io delivered*}
                      io_trim_err_mc ss_cold {2.01 (2 samples, 0.57 to 2.01)}}
    max_rising       {datasheet_max_rising.csv}   {wake tt {6 (2 values, 4 to 6)}}
    max_falling      {datasheet_max_falling.csv}  {wake tt {6 (2 values, 4 to 6)}}
    min_rising       {datasheet_min_rising.csv}   {core_pm tt {50 (2 values, 50 to 60)}}
    min_falling      {datasheet_min_falling.csv}  {core_pm tt {50 (2 values, 50 to 60)}}
    range_rising     {datasheet_range_rising.csv} {io_corners tt {13 (2 values, 13 to 18)}}
    range_falling    {datasheet_range_falling.csv} {io_corners tt {13 (2 values, 13 to 18)}}
    two_runs_clash   {datasheet_known.csv datasheet_known_copy/spec/values.csv} fail
    given_twice      {datasheet_known.csv datasheet_known.csv} fail
    garbled_value    {datasheet_garbled_value.csv} fail
    short_line       {datasheet_short_line.csv}   fail
    open_quote       {datasheet_open_quote.csv}   fail
    bad_header       {datasheet_bad_header.csv}   fail
    unknown_row      {datasheet_unknown_row.csv}  fail
    wrong_unit       {datasheet_wrong_unit.csv}   fail
    missing_file     {datasheet_absent.csv}       fail
    garbled_limits   {-limits datasheet_garbled.toml datasheet_known.csv} fail
    missing_pending  {-pending datasheet_absent_pending datasheet_known.csv} fail
}
set table_columns {parameter limit unit tt ss_cold ff_hot netlist run status}

# Cells of one row of the generated list tables
proc table_cells {path row} {
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set lines [split [read $handle] "\n"]
    close $handle
    set start [lsearch -exact $lines "   * - ``$row``"]
    if {$start < 0} {
        return ""
    }
    set cells {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$start + 9}]] {
        if {![regexp {^     -(?: (.*))?$} $line -> text]} {
            return ""
        }
        lappend cells $text
    }
    return $cells
}

set output_path [file join [file dirname $cases] .. build unit_characteristics.rst]
file mkdir [file dirname $output_path]
foreach {name inputs expected} $table_cases {
    set paths [lmap input $inputs {expr {[string index $input 0] eq "-" ? $input : [file join $cases $input]}}]
    file delete $output_path
    set status [catch {exec tclsh $table_script -date 2026-12-25 -out $output_path {*}$paths 2>@1} output]
    if {$expected eq "fail"} {
        set good [expr {$status != 0 && ![file exists $output_path]}]
        set seen [expr {$good ? "failed as it must" : "gave a table"}]
    } elseif {$status != 0} {
        set good 0
        set seen "failed: $output"
    } else {
        set good 1
        set seen "[expr {[llength $expected] / 3}] cells as expected"
        foreach {row column text} $expected {
            set cells [table_cells $output_path $row]
            set cell [lindex $cells [lsearch -exact $table_columns $column]]
            if {[llength $cells] != 9 || ![string match $text $cell]} {
                set good 0
                set seen "$row $column is '$cell', not '$text'"
                break
            }
        }
    }
    if {$good} {
        incr passed
        puts [format "pass  table  %-20s %s" $name $seen]
    } elseif {[dict exists $known_misses $name]} {
        incr missed
        puts [format "miss  table  %-20s %s (listed: %s)" $name $seen [dict get $known_misses $name]]
    } else {
        incr failed
        puts [format "FAIL  table  %-20s %s" $name $seen]
    }
}

# Model records for the plots: records folder, bench wake folder, expected
set plot_cases {
    records_good        records_good        records_bench  ok
    no_bench_wake       records_good        {}             fail
    no_records          records_absent      records_bench  fail
    bad_header          records_bad_header  records_bench  fail
    short_table         records_short       records_bench  fail
    garbled_number      records_garbled     records_bench  fail
}

set plot_out [file join [file dirname $cases] .. build unit_plots]
foreach {name records bench expected} $plot_cases {
    file delete -force $plot_out
    file mkdir $plot_out
    if {$bench ne ""} {
        foreach path [glob [file join $cases $bench *.dat]] {
            file copy $path $plot_out
        }
    }
    set status [catch {exec tclsh $plot_script model [file join $cases $records] $plot_out 2>@1} output]
    if {$expected eq "fail"} {
        set good [expr {$status != 0}]
        set seen [expr {$good ? "failed as it must" : "gave plot data"}]
    } else {
        set blocks 0
        set path [file join $plot_out model_io_ss_cold.dat]
        if {$status == 0 && [file exists $path]} {
            set handle [open $path r]
            set blocks [regexp -all {\n\n\n} [read $handle]]
            close $handle
            incr blocks
        }
        set good [expr {$status == 0 && $blocks == 16}]
        set seen [expr {$status == 0 ? "$blocks code blocks (expected 16)" : "failed: $output"}]
    }
    if {$good} {
        incr passed
        puts [format "pass  plot   %-20s %s" $name $seen]
    } elseif {[dict exists $known_misses $name]} {
        incr missed
        puts [format "miss  plot   %-20s %s (listed: %s)" $name $seen [dict get $known_misses $name]]
    } else {
        incr failed
        puts [format "FAIL  plot   %-20s %s" $name $seen]
    }
}

puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0 ? 1 : 0}]
