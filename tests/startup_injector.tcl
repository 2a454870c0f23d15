#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# startup_injector.tcl: start-up injector current at each corner
# ------------------------------------------------------------------------------
# Holds vg half a volt below VDD, where the sense copy is still off, with the
# latch armed and EN high, and reads the injector's current from the kit's
# corner models. The start-up budget is 20 to 50 uA at every corner.

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist [file join $root build netlist startup.spice]
set work [file join $root build tests]
set minimum_ua 20.0
set maximum_ua 50.0

if {![info exists env(PDK_ROOT)]} {
    puts "FAIL  PDK_ROOT is not set"
    exit 1
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
foreach path [list $netlist $library] {
    if {![file readable $path]} {
        puts "FAIL  cannot read $path"
        exit 1
    }
}
file mkdir $work

# ngspice leaves model check files in its working folder
cd $work

# Corners: name, process, supply, temperature
set corners {
    tt       tt  3.3  27
    ss_cold  ss  2.7  -40
    ff_hot   ff  3.6  125
}

set failed 0
foreach {corner process supply temperature} $corners {
    set deck [file join $work injector_$corner.sp]
    set handle [open $deck w]
    puts $handle "start-up injector current, $corner"
    puts $handle ".lib \"$library\" $process"
    puts $handle ".include \"$netlist\""
    puts $handle ".temp $temperature"
    puts $handle "vsup  vdd  0 $supply"
    puts $handle "ven   en_i 0 $supply"
    puts $handle "venb  enb_i 0 0"
    puts $handle "vd1   d1   0 0"
    puts $handle "vd2   d2   0 0"
    puts $handle "vvg   vg   0 [expr {$supply - 0.5}]"
    puts $handle "xsu   vdd 0 vg d1 d2 en_i enb_i startup"
    puts $handle ".nodeset v(xsu.arm)=$supply v(xsu.trip)=0"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "op"
    puts $handle "let injector_ua = -i(vvg)*1e6"
    puts $handle "print injector_ua"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        puts "FAIL  $corner: ngspice failed"
        incr failed
        continue
    }
    if {![regexp {injector_ua = ([-0-9.eE+]+)} $output -> current]} {
        puts "FAIL  $corner: no injector current in the output"
        incr failed
        continue
    }
    if {$current < $minimum_ua || $current > $maximum_ua} {
        puts [format "FAIL  %-8s injector current %.2f uA, outside %.0f to %.0f uA" $corner $current $minimum_ua $maximum_ua]
        incr failed
    } else {
        puts [format "pass  %-8s injector current %.2f uA" $corner $current]
    }
}
exit [expr {$failed > 0 ? 1 : 0}]
