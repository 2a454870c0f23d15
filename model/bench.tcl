#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# bench.tcl: block runs, fit, model wake and transistor wake at one corner
# ------------------------------------------------------------------------------
# Run by signoff as the command of the model bench, from the project's root.

proc fail {message} {
    global wake_pid
    if {[info exists wake_pid]} {
        catch {exec pkill -P $wake_pid}
        catch {exec kill $wake_pid}
    }
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set dir $::env(SIGNOFF_DIR)
set model_dir [file join $root model]

# One thread for each ngspice run
set handle [open [file join $dir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $handle

# A deck as signoff would run it: its title, the corner's header and cells,
# then its own lines with includes made absolute
proc compose {source name} {
    global dir
    set handle [open $source r]
    set lines [split [read $handle] "\n"]
    close $handle
    set deck [list [lindex $lines 0] \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".csparam temp_corner = $::env(SIGNOFF_TEMP)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join [file dirname $source] $path]]"
        }
        lappend deck $line
    }
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [join $deck "\n"]
    close $handle
    return $path
}

# A run fails on a non-zero exit or an ngspice error line
proc check_log {name status} {
    global dir
    set log [file join $dir $name.log]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status != 0} {
        fail "$name: ngspice exited with $status (see $log)"
    }
    if {[regexp -line {^(Error|ERROR)\b.*$} $text line]} {
        fail "$name: $line"
    }
}

proc run_deck {name} {
    global dir
    set status [catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} message]
    check_log $name [expr {$status ? 1 : 0}]
}

# The transistors' wake runs beside the block runs, two ngspice at a time
compose [file join $root benches wake.sp] wake
file delete -force [file join $dir wake.status] [file join $dir wake.dat]
set wake_pid [exec sh -c "cd '$dir' && { ngspice -b wake.sp > wake.log 2>&1; echo \$? > wake.status; }" &]

compose [file join $model_dir blocks.sp] blocks
compose [file join $model_dir amp_sweep.sp] amp_sweep
compose [file join $model_dir load_sweep.sp] load_sweep
compose [file join $root benches stab_core.sp] stab_core
compose [file join $root benches stab_vi.sp] stab_vi
foreach name {blocks amp_sweep load_sweep stab_core stab_vi} {
    run_deck $name
}

# Fit and model
set params [file join $dir hurvane_params.svh]
if {[catch {exec tclsh [file join $model_dir fit.tcl] $dir $params 2>@1} fitted]} {
    fail "fit failed: $fitted"
}
set handle [open [file join $dir fit.log] w]
puts $handle $fitted
close $handle

set vvp [file join $dir hurvane.vvp]
if {[catch {exec iverilog -g2012 -I $dir -o $vvp \
        [file join $model_dir hurvane.sv] [file join $model_dir hurvane_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $vvp +mode=wake +out=[file join $dir model_wake.dat] 2>@1} model_output]} {
    fail "vvp: $model_output"
}
if {![regexp -line {^wake_us = (\S+)} $model_output -> model_wake] ||
    ![regexp -line {^inject_us = (\S+)} $model_output -> model_inject] ||
    ![regexp -line {^io_ua = (\S+)} $model_output -> model_io]} {
    fail "the model printed no wake time or Io: $model_output"
}

# Transistor wake, timed by the wake bench's own script
while {![file exists [file join $dir wake.status]]} {
    after 1000
}
unset wake_pid
set handle [open [file join $dir wake.status] r]
set status [string trim [read $handle]]
close $handle
check_log wake [expr {$status eq "0" ? 0 : 1}]
if {![file exists [file join $dir wake.dat]]} {
    fail "the transistor wake failed its checks (see wake.log)"
}
if {[catch {exec tclsh [file join $root scripts settle.tcl] [file join $dir wake.dat] 2>@1} settled]} {
    fail "settle: $settled"
}
if {![regexp {t_settle_us = (\S+)} $settled -> transistor_wake]} {
    fail "settle printed no wake time: $settled"
}

# Figures
puts $fitted
puts [format "transistor_wake_us = %.4f" $transistor_wake]
puts [format "wake_us = %.4f" $model_wake]
puts [format "inject_us = %.4f" $model_inject]
puts [format "io_ua = %.4f" $model_io]
puts [format "wake_err_pct = %.3f" [expr {abs($model_wake - $transistor_wake) / $transistor_wake * 100.0}]]
