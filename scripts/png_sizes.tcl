#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# png_sizes.tcl: size check of the pictures in doc/
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/png_sizes.tcl LIMIT_BYTES FILE...

set limit [lindex $argv 0]
set status 0
foreach path [lrange $argv 1 end] {
    if {![file isfile $path]} {
        puts "FAIL  $path is missing"
        set status 1
        continue
    }
    set size [file size $path]
    if {$size >= $limit} {
        puts [format "FAIL  %-24s %7d bytes, limit %d" $path $size $limit]
        set status 1
    } else {
        puts [format "ok    %-24s %7d bytes" $path $size]
    }
}
exit $status
