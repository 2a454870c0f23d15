#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# mkcell.tcl: types out an xschem schematic and symbol from a cell list
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/mkcell.tcl cells/NAME.cell [OUTDIR]
# Each device is drawn unrotated on a grid, with a net label on every pin and
# its sizing reason as text beside it, so the schematic reads like the list.

set kit_library sky130_fd_pr

# Pin offsets of each symbol, unrotated
array set pin_offsets {
    nfet  {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pfet  {D {20 30} G {-20 0} S {20 -30} B {20 0}}
    pnp   {collector {20 30} base {-20 0} emitter {20 -30}}
    rxh   {P {0 -30} M {0 30} B {-20 0}}
    rgp   {P {0 -30} M {0 30}}
    mim   {c0 {0 -30} c1 {0 30}}
    cwire {p {0 -30} m {0 30}}
}

set cell_name ""
set cell_ports {}
set cell_title ""
set devices {}
set column 0
set row 0
set columns 6
set pitch_x 260
set pitch_y 200
set labels 0
set body {}

proc cell {name ports title} {
    global cell_name cell_ports cell_title
    set cell_name $name
    set cell_ports $ports
    set cell_title $title
}

proc next_place {} {
    global column row columns pitch_x pitch_y
    set place [list [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]]
    incr column
    if {$column >= $columns} {
        set column 0
        incr row
    }
    return $place
}

proc section {title} {
    global column row pitch_y body
    if {$column != 0} {
        set column 0
        incr row
    }
    set y [expr {$row * $pitch_y - 90}]
    lappend body "T {$title} -40 $y 0 0 0.4 0.4 {}"
}

proc option_value {options key default} {
    if {[dict exists $options $key]} {
        return [dict get $options $key]
    }
    return $default
}

proc place_device {kind symbol name nets attributes why} {
    global pin_offsets labels body
    set pins [dict keys $pin_offsets($kind)]
    if {[llength $nets] != [llength $pins]} {
        error "$name: [llength $pins] nets needed ($pins), got [llength $nets]"
    }
    lassign [next_place] x y
    lappend body "C {$symbol} $x $y 0 0 {name=$name $attributes}"
    foreach pin $pins net $nets {
        lassign [dict get $pin_offsets($kind) $pin] dx dy
        set flip [expr {$dx > 0 ? 1 : 0}]
        incr labels
        lappend body "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l$labels sig_type=std_logic lab=$net}"
    }
    if {$why ne ""} {
        lappend body "T {$why} [expr {$x - 40}] [expr {$y + 45}] 0 0 0.18 0.18 {}"
    }
}

proc mos {kind name nets args} {
    global kit_library
    set w [option_value $args -w 1]
    set l [option_value $args -l 1]
    set nf [option_value $args -nf 1]
    set model [expr {$kind eq "nfet" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
    set attributes "W=$w L=$l nf=$nf mult=1 model=$model spiceprefix=X"
    place_device $kind "$kit_library/$model.sym" $name $nets $attributes [option_value $args -why ""]
}

proc nmos {name nets args} { mos nfet $name $nets {*}$args }
proc pmos {name nets args} { mos pfet $name $nets {*}$args }

proc pnp {name nets args} {
    global kit_library
    set model [option_value $args -model pnp_05v5_W3p40L3p40]
    place_device pnp "$kit_library/pnp_05v5.sym" $name $nets \
        "model=$model m=1 spiceprefix=X" [option_value $args -why ""]
}

# Kit passives sized by W and L: kind, symbol, attribute pattern, defaults
proc passive {kind symbol pattern default_w default_l name nets options} {
    global kit_library
    set w [option_value $options -w $default_w]
    set l [option_value $options -l $default_l]
    set attributes [string map [list @W $w @L $l] $pattern]
    place_device $kind "$kit_library/$symbol" $name $nets $attributes [option_value $options -why ""]
}

proc rxhigh {name nets args} {
    passive rxh res_xhigh_po.sym "W=@W L=@L model=res_xhigh_po spiceprefix=X mult=1" 1.41 10 $name $nets $args
}

proc rgeneric {name nets args} {
    passive rgp res_generic_po.sym "W=@W L=@L model=res_generic_po spiceprefix=X mult=1" 4 10 $name $nets $args
}

proc mim {name nets args} {
    passive mim cap_mim_m3_1.sym "model=cap_mim_m3_1 W=@W L=@L MF=1 spiceprefix=X" 10 10 $name $nets $args
}

# Estimated wire load, an ideal capacitor until the cell is drawn
proc wire_load {name nets value} {
    place_device cwire "capa.sym" $name $nets "m=1 value=$value" ""
}

proc write_schematic {path} {
    global cell_name cell_ports cell_title body source_name
    set out [open $path w]
    puts $out "v {xschem version=3.4.5 file_version=1.2}"
    puts $out "G {}"
    puts $out "K {}"
    puts $out "V {}"
    puts $out "S {}"
    puts $out "E {}"
    puts $out "T {$cell_name: $cell_title} -40 -400 0 0 0.6 0.6 {}"
    puts $out "T {Typed out by scripts/mkcell.tcl from cells/$source_name; edit that list} -40 -340 0 0 0.25 0.25 {}"
    set y -260
    foreach port $cell_ports {
        puts $out "C {iopin.sym} -200 $y 0 0 {name=p_$port lab=$port}"
        incr y 30
    }
    foreach line $body {
        puts $out $line
    }
    close $out
}

proc write_symbol {path} {
    global cell_name cell_ports
    set count [llength $cell_ports]
    set height [expr {$count * 20 + 20}]
    set out [open $path w]
    puts $out "v {xschem version=3.4.5 file_version=1.2}"
    puts $out "G {}"
    puts $out "K {type=subcircuit"
    puts $out "format=\"@name @pinlist @symname\""
    puts $out "template=\"name=x1\""
    puts $out "}"
    puts $out "V {}"
    puts $out "S {}"
    puts $out "E {}"
    puts $out "L 4 -130 -20 130 -20 {}"
    puts $out "L 4 -130 $height 130 $height {}"
    puts $out "L 4 -130 -20 -130 $height {}"
    puts $out "L 4 130 -20 130 $height {}"
    puts $out "T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}"
    puts $out "T {@name} 0 [expr {$height + 5}] 0 0 0.2 0.2 {hcenter=true}"
    set y 0
    foreach port $cell_ports {
        puts $out "B 5 -152.5 [expr {$y - 2.5}] -147.5 [expr {$y + 2.5}] {name=$port dir=inout}"
        puts $out "L 7 -150 $y -130 $y {}"
        puts $out "T {$port} -125 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr y 20
    }
    close $out
}

# Main
if {$argc < 1} {
    puts stderr "usage: tclsh scripts/mkcell.tcl cells/NAME.cell \[OUTDIR\]"
    exit 2
}
set source_path [lindex $argv 0]
set source_name [file tail $source_path]
set out_dir [expr {$argc > 1 ? [lindex $argv 1] : [file dirname $source_path]}]
source $source_path
if {$cell_name eq ""} {
    puts stderr "$source_path: no cell line"
    exit 1
}
write_schematic [file join $out_dir $cell_name.sch]
write_symbol [file join $out_dir $cell_name.sym]
