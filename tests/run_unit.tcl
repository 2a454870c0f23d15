#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run_unit.tcl: tests of the project's own measurement scripts
# ------------------------------------------------------------------------------
# Exits 1 when a case fails that is not on the known-miss list below.

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set settle [file join $root scripts settle.tcl]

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
foreach {name input expected tolerance} $settle_cases {
    lassign [run_settle [file join $cases $input]] status value
    if {$expected eq "fail"} {
        set good [expr {$status eq "fail"}]
        set seen [expr {$status eq "fail" ? "failed as it must" : "gave $value"}]
    } else {
        set good [expr {$status eq "ok" && abs($value - $expected) <= $tolerance * abs($expected)}]
        set seen [expr {$status eq "ok" ? "$value (expected $expected)" : "failed: $value"}]
    }
    if {$good} {
        incr passed
        puts [format "pass  settle %-20s %s" $name $seen]
    } elseif {[dict exists $known_misses $name]} {
        incr missed
        puts [format "miss  settle %-20s %s (listed: %s)" $name $seen [dict get $known_misses $name]]
    } else {
        incr failed
        puts [format "FAIL  settle %-20s %s" $name $seen]
    }
}

puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0 ? 1 : 0}]
