#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# records.tcl: model tables over temperature, supply, code and supply ramp
# ------------------------------------------------------------------------------
# Usage: tclsh model/records.tcl RUNS OUT
# RUNS holds one folder for each corner from a signoff sim of the model bench,
# each with its fitted hurvane_params.svh. Writes io_CORNER.dat,
# wake_CORNER.dat and wake_ramp_CORNER.dat into OUT.

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: records.tcl RUNS OUT"
}
lassign $argv runs out
set model_dir [file normalize [file join [file dirname [info script]]]]
set corners {tt ss_cold ff_hot}
set ramps {100e-6 1e-3 100e-3}
file mkdir $out

proc model {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} output]} {
        fail "vvp $args: $output"
    }
    return $output
}

foreach corner $corners {
    set params [file join $runs $corner hurvane_params.svh]
    if {![file readable $params]} {
        fail "no fitted parameters for $corner ($params)"
    }
    set build [file join $out $corner]
    file mkdir $build
    set vvp [file join $build hurvane.vvp]
    if {[catch {exec iverilog -g2012 -I [file dirname $params] -o $vvp \
            [file join $model_dir hurvane.sv] [file join $model_dir hurvane_tb.sv] 2>@1} message]} {
        fail "iverilog at $corner: $message"
    }

    model $vvp +mode=static +out=[file join $out io_$corner.dat]
    set output [model $vvp +mode=wake +out=[file join $out wake_$corner.dat]]
    regexp -line {^wake_us = (\S+)} $output -> wake
    puts "$corner: wake $wake us"

    set handle [open [file join $out wake_ramp_$corner.dat] w]
    puts $handle "ramp_s wake_us"
    foreach ramp $ramps {
        set output [model $vvp +mode=ramp +ramp=$ramp]
        if {![regexp -line {^wake_us = (\S+)} $output -> wake]} {
            fail "no wake time for a $ramp s ramp at $corner: $output"
        }
        puts $handle "$ramp $wake"
        puts "$corner: $ramp s ramp, wake $wake us"
    }
    close $handle
    file delete -force $build
}
