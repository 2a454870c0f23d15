#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# datasheet_table.tcl: electrical characteristics table from signoff figures
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/datasheet_table.tcl [-out FILE] [-date YYYY-MM-DD]
#            [-limits FILE] [-config FILE] [-pending FILE] [-notes FILE]
#            VALUES.csv...
# Each VALUES.csv is the spec/values.csv of one signoff run or sim. A missing
# or garbled input stops the script with exit status 1 and writes nothing.

set root [file normalize [file join [file dirname [info script]] ..]]
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

proc is_number {text} {
    global number
    return [regexp "^$number\$" $text]
}

# ==============================================================================
# TOML subset: tables, arrays of tables, strings, numbers, booleans, arrays
# and inline tables on one line
# ==============================================================================

proc toml_skip {text indexVar} {
    upvar $indexVar index
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
}

proc toml_value {text indexVar where} {
    upvar $indexVar index
    global number
    toml_skip $text index
    set rest [string range $text $index end]
    set first [string index $rest 0]
    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"} $rest match body]} {
            fail "$where: unterminated string"
        }
        incr index [string length $match]
        return [subst -nocommands -novariables $body]
    }
    if {$first eq "\["} {
        incr index
        set items {}
        while 1 {
            toml_skip $text index
            if {[string index $text $index] eq "\]"} {
                incr index
                return $items
            }
            lappend items [toml_value $text index $where]
            toml_skip $text index
            set next [string index $text $index]
            if {$next eq ","} {
                incr index
            } elseif {$next ne "\]"} {
                fail "$where: unreadable array"
            }
        }
    }
    if {$first eq "\{"} {
        incr index
        set items {}
        while 1 {
            toml_skip $text index
            if {[string index $text $index] eq "\}"} {
                incr index
                return $items
            }
            if {![regexp {^([A-Za-z0-9_]+)\s*=} [string range $text $index end] match key]} {
                fail "$where: unreadable inline table"
            }
            incr index [string length $match]
            dict set items $key [toml_value $text index $where]
            toml_skip $text index
            set next [string index $text $index]
            if {$next eq ","} {
                incr index
            } elseif {$next ne "\}"} {
                fail "$where: unreadable inline table"
            }
        }
    }
    if {[regexp {^(true|false)} $rest match]} {
        incr index [string length $match]
        return [expr {$match eq "true"}]
    }
    if {[regexp "^$number" $rest match]} {
        incr index [string length $match]
        return $match
    }
    fail "$where: unreadable value"
}

# Returns a list of {table fields} pairs in file order; top-level keys come
# under the table name ""
proc read_toml {path} {
    set entries {}
    set table ""
    set fields {}
    set line_number 0
    foreach line [split [read_text $path] "\n"] {
        incr line_number
        set where "$path line $line_number"
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z0-9_.]+)\]\]?$} $trimmed -> name]} {
            lappend entries [list $table $fields]
            set table $name
            set fields {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $trimmed -> key body]} {
            fail "$where: unreadable line"
        }
        set index 0
        set value [toml_value $body index $where]
        set tail [string trim [string range $body $index end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            fail "$where: unreadable text after the value"
        }
        dict set fields $key $value
    }
    lappend entries [list $table $fields]
    return $entries
}

# ==============================================================================
# Inputs
# ==============================================================================

# Rows of the specification in file order, each a dict with its source
proc read_rows {path origin} {
    set rows {}
    foreach entry [read_toml $path] {
        lassign $entry table fields
        if {$table ne "spec"} {
            continue
        }
        foreach key {name figure} {
            if {![dict exists $fields $key]} {
                fail "$path: a spec row has no $key"
            }
        }
        if {![dict exists $fields min] && ![dict exists $fields max]} {
            fail "$path: row [dict get $fields name] has no limit"
        }
        dict set fields origin $origin
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        fail "$path holds no spec rows"
    }
    return $rows
}

proc read_corners {path} {
    set corners {}
    foreach entry [read_toml $path] {
        lassign $entry table fields
        if {$table eq "corner"} {
            lappend corners [dict get $fields name]
        }
    }
    if {[llength $corners] == 0} {
        fail "$path names no corner"
    }
    return $corners
}

# Pending list and notes: NAME, white space, reason
proc read_reasons {path prefix} {
    set reasons {}
    foreach line [split [read_text $path] "\n"] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            fail "$path: unreadable line '$line'"
        }
        if {[string match $prefix* $key]} {
            dict set reasons [string range $key [string length $prefix] end] $reason
        }
    }
    return $reasons
}

# Name of the run that left a values.csv: build/signoff/NAME/spec/values.csv
proc run_name {path} {
    set name [file tail [file dirname [file dirname [file normalize $path]]]]
    if {[regexp {^[^.]+\.sim\.(.+)$} $name -> benches]} {
        return "signoff sim $benches"
    }
    return "signoff run $name"
}

# One CSV line; fields in double quotes may hold commas and doubled quotes
proc split_csv {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$index + 1}]] eq "\""} {
                    append field "\""
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            if {$field ne ""} {
                fail "$where: a quote inside a field"
            }
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        fail "$where: unterminated quote"
    }
    lappend fields $field
    return $fields
}

proc read_values {path units} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path: the header is not row,where,value,unit,netlist"
    }
    set run [run_name $path]
    set values {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split_csv [string trim $line] "$path line $line_number"]
        if {[llength $fields] != 5} {
            fail "$path line $line_number: [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $units $row]} {
            fail "$path line $line_number: no row $row in the specification"
        }
        if {![is_number $value]} {
            fail "$path line $line_number: '$value' is not a number"
        }
        set expected [dict get $units $row]
        if {$expected ne "" && $unit ne $expected} {
            fail "$path line $line_number: unit '$unit' where $row is in '$expected'"
        }
        if {$where eq "" || $netlist eq ""} {
            fail "$path line $line_number: empty where or netlist"
        }
        lappend values [dict create row $row where $where value $value netlist $netlist run $run \
            path [file normalize $path]]
    }
    if {[llength $values] == 0} {
        fail "$path holds no figures"
    }
    return $values
}

# ==============================================================================
# Judging and formatting
# ==============================================================================

# Distance inside the limits; negative when outside
proc margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc worst {row values} {
    set pick [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {[margin $row $value] < [margin $row $pick]} {
            set pick $value
        }
    }
    return $pick
}

proc show {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.4g $value]
}

proc limit_text {row} {
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        set low [dict get $row min]
        set high [dict get $row max]
        if {$low == $high} {
            return "exactly [show $low]"
        }
        return "[show $low] to [show $high]"
    }
    if {$has_min} {
        return "≥ [show [dict get $row min]]"
    }
    return "≤ [show [dict get $row max]]"
}

proc unit_text {row} {
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {[dict exists $row samples]} {
        set samples "[dict get $row samples] samples"
        set unit [expr {$unit eq "" ? $samples : "$unit, $samples"}]
    }
    if {[dict exists $row at]} {
        foreach {key value} [dict get $row at] {
            if {$key eq "vdd"} {
                set condition "$value V"
            } elseif {$key eq "temp"} {
                set condition "$value C"
            } else {
                set condition "$key $value"
            }
            set unit [expr {$unit eq "" ? $condition : "$unit, $condition"}]
        }
    }
    return $unit
}

proc cell {text} {
    if {$text eq ""} {
        return "     -"
    }
    return "     - $text"
}

# ==============================================================================
# Main
# ==============================================================================

set options [dict create \
    -out     [file join $root doc characteristics.rst] \
    -date    "" \
    -limits  [file join $root signoff hurvane.limits.toml] \
    -config  [file join $root signoff hurvane.toml] \
    -pending [file join $root signoff pending] \
    -notes   [file join $root doc characteristics_notes]]
set inputs {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {[dict exists $options $argument]} {
        incr index
        if {$index >= [llength $argv]} {
            fail "$argument needs a value"
        }
        dict set options $argument [lindex $argv $index]
    } elseif {[string index $argument 0] eq "-"} {
        fail "unknown option $argument"
    } else {
        lappend inputs $argument
    }
}
if {[llength $inputs] == 0} {
    fail "no values.csv given"
}

# Specification rows, binding and stretch, then the project's own
set limits_path [dict get $options -limits]
set config_path [dict get $options -config]
set rows [concat [read_rows $limits_path specification] [read_rows $config_path project]]
set corners [read_corners $limits_path]
set pending [read_reasons [dict get $options -pending] "hurvane:spec:"]
set notes [read_reasons [dict get $options -notes] ""]
set units {}
foreach row $rows {
    set name [dict get $row name]
    if {[dict exists $units $name]} {
        fail "row $name is written twice"
    }
    dict set units $name [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
}

# Figures by row and corner; two runs may not both give the same one
set figures {}
set read_paths {}
set runs {}
set dates {}
foreach path $inputs {
    set normal [file normalize $path]
    if {[lsearch -exact $read_paths $normal] >= 0} {
        fail "$path is given twice"
    }
    lappend read_paths $normal
    set values [read_values $path $units]
    lappend runs [run_name $path]
    lappend dates [clock format [file mtime $path] -format %Y-%m-%d -gmt 1]
    foreach value $values {
        set corner [lindex [split [dict get $value where] ", "] 0]
        set key [list [dict get $value row] $corner]
        if {[dict exists $figures $key]} {
            set other [dict get [lindex [dict get $figures $key] 0] path]
            if {$other ne [dict get $value path]} {
                fail "$path: [dict get $value row] at $corner is also in $other"
            }
        }
        dict lappend figures $key $value
    }
}
set date [dict get $options -date]
if {$date eq ""} {
    set date [join [lsort -unique $dates] ", "]
}

# One table line per row
set lines(specification) {}
set lines(project) {}
foreach row $rows {
    set name [dict get $row name]
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
    set judged [expr {[dict exists $row corners] ? [dict get $row corners] : $corners}]
    set shown {}
    set sources {}
    set row_runs {}
    set missing 0
    set missed 0
    foreach corner $corners {
        if {[lsearch -exact $judged $corner] < 0 || ![dict exists $figures [list $name $corner]]} {
            if {[lsearch -exact $judged $corner] >= 0} {
                set missing 1
            }
            lappend shown ""
            continue
        }
        set found [dict get $figures [list $name $corner]]
        set numbers {}
        set kind samples
        foreach value $found {
            if {![string match "* sample *" "[dict get $value where] "]} {
                set kind values
            }
            lappend numbers [dict get $value value]
            lappend sources [dict get $value netlist]
            lappend row_runs [dict get $value run]
        }
        set pick [worst $row $numbers]
        if {[margin $row $pick] < 0} {
            set missed 1
        }
        set text [show $pick]
        if {[llength $numbers] > 1} {
            set sorted [lsort -real $numbers]
            set text "$text ([llength $numbers] $kind, [show [lindex $sorted 0]] to [show [lindex $sorted end]])"
        }
        lappend shown $text
    }

    # Status, with the reason for every row that is not met
    set reason ""
    if {[dict exists $notes $name]} {
        set reason [dict get $notes $name]
    }
    if {[dict exists $pending $name]} {
        set status "pending"
        set reason [dict get $pending $name]
    } elseif {$missed} {
        set status [expr {$stretch ? "missed, stretch" : "missed"}]
    } elseif {$missing} {
        set status "not in this run"
    } else {
        set status [expr {$stretch ? "met, stretch" : "met"}]
        set reason ""
    }
    if {$reason ne ""} {
        set status "$status: $reason"
    }

    # A figure of the model is the model's, fitted to block runs of the netlists
    set source [join [lsort -unique $sources] ", "]
    if {[string match "model.*" [dict get $row figure]] && $source ne ""} {
        set source "model, fitted to $source block runs"
    }

    set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
    lappend lines([dict get $row origin]) \
        "   * - ``$name``" \
        [cell $about] \
        [cell [limit_text $row]] \
        [cell [unit_text $row]] \
        {*}[lmap text $shown {cell $text}] \
        [cell $source] \
        [cell [join [lsort -unique $row_runs] ", "]] \
        [cell $status]
}

# Write the file only when everything above has been read
set header [list "   * - Row" "     - Parameter" "     - Limit" "     - Unit" \
    {*}[lmap corner $corners {string cat "     - " $corner}] \
    "     - Source" "     - Run" "     - Status"]
set widths "12 24 8 8 [join [lrepeat [llength $corners] 7] { }] 9 10 20"
set text {}
lappend text \
    ".. ----------------------------------------------------------------------------" \
    ".. characteristics.rst: generated by scripts/datasheet_table.tcl, do not edit" \
    ".. ----------------------------------------------------------------------------" \
    ".. Runs: [join [lsort -unique $runs] {; }]" \
    ".. Date: $date" \
    "" \
    "The figures below were generated by ``scripts/datasheet_table.tcl`` from" \
    "the ``spec/values.csv`` of the runs named in the Run column ($date)." \
    "Each figure is the worst value at its corner, and a corner that a row is not" \
    "judged at is left empty." \
    "" \
    "The specification's rows, binding and stretch, are given in the following table." \
    "" \
    ".. list-table::" \
    "   :header-rows: 1" \
    "   :widths: $widths" \
    "" \
    {*}$header \
    {*}$lines(specification) \
    "" \
    "The project's own rows are given in the following table." \
    "" \
    ".. list-table::" \
    "   :header-rows: 1" \
    "   :widths: $widths" \
    "" \
    {*}$header \
    {*}$lines(project)

set out [dict get $options -out]
set handle [open $out w]
fconfigure $handle -encoding utf-8
puts $handle [join $text "\n"]
close $handle
puts "datasheet_table: [llength $rows] rows written to $out from [llength $inputs] runs"
