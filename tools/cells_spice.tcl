#!/usr/bin/env tclsh
# Gate-level Verilog from synthesis to one SPICE subcircuit of sky130_fd_sc_hd cells.
# Usage: tclsh tools/cells_spice.tcl NETLIST.v CELLS.spice CELLS_BLACKBOX.v ?WIRE_FF? > OUT.sp

proc fail {message} {
    puts stderr "cells_spice: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# port order of every kit subcircuit
proc read_subckts {path} {
    set text [string map [list "\n+" " "] [slurp $path]]
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            dict set found $name [regexp -all -inline {\S+} $ports]
        }
    }
    return $found
}

# output pins of every kit cell, from its blackbox module
proc read_outputs {path} {
    set text [regsub -all {//[^\n]*} [slurp $path] ""]
    set found [dict create]
    foreach chunk [split [string map {endmodule \x01} $text] \x01] {
        if {![regexp {\mmodule\s+(\S+)\s*\((.*)$} $chunk -> name body]} {
            continue
        }
        set pins {}
        foreach {-> list} [regexp -all -inline {\moutput\s+(?:\[[^\]]*\]\s*)?([^;]*);} $body] {
            foreach pin [split $list ,] {
                lappend pins [string trim $pin]
            }
        }
        dict set found $name $pins
    }
    return $found
}

# one bit of a net as written on a pin or in an assign
proc net_name {expression} {
    set expression [string trim $expression]
    if {[regexp {^\\(\S+)$} $expression -> name]} {
        return $name
    }
    if {[regexp {^[A-Za-z_][\w$]*(\[\d+\])?$} $expression]} {
        return $expression
    }
    if {[regexp {^\d*'[bBhHdD]} $expression]} {
        fail "constant $expression on a cell pin or assign: tie it with a conb_1 cell in synthesis"
    }
    fail "cannot read the net '$expression' (one bit of one net is expected)"
}

proc spice_name {net} {
    return [regsub -all {[^A-Za-z0-9_]} [string map {[ _ ] ""} $net] _]
}

# union of nets joined by assign
proc root {net} {
    global alias
    while {[dict exists $alias $net]} {
        set net [dict get $alias $net]
    }
    return $net
}

# arguments
if {[llength $argv] ni {3 4 5}} {
    fail "usage: cells_spice.tcl NETLIST.v CELLS.spice CELLS_BLACKBOX.v ?WIRE_FF? ?PORTS?"
}
lassign $argv netlist_path cells_path blackbox_path wire_ff port_order
if {$wire_ff ne "" && !([string is double -strict $wire_ff] && $wire_ff >= 0)} {
    fail "WIRE_FF must be a number of femtofarads, not '$wire_ff'"
}
set subckts [read_subckts $cells_path]
set outputs [read_outputs $blackbox_path]

# module
set text [slurp $netlist_path]
set text [regsub -all {/\*.*?\*/} $text " "]
set text [regsub -all {\(\*.*?\*\)} $text " "]
set text [regsub -all {//[^\n]*} $text " "]
set count [regexp -all {\mmodule\M} $text]
if {$count != 1 || ![regexp {\mmodule\s+(\S+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\M} $text -> top header body]} {
    fail "expected exactly one flat module in $netlist_path, found $count"
}
set port_names [lmap port [split $header ,] {string trim $port}]

# OpenROAD writes the ports in an order of its own, so the caller can fix it.
if {$port_order ne ""} {
    if {[lsort $port_order] ne [lsort $port_names]} {
        fail "PORTS '$port_order' are not the ports of $top: $port_names"
    }
    set port_names $port_order
}

# declarations, assigns and instances
set ranges [dict create]
set directions [dict create]
set alias [dict create]
set instances {}
foreach statement [split $body ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} {
        continue
    }
    if {[regexp {^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s*)?(.+)$} $statement -> kind left right names]} {
        foreach name [split $names ,] {
            set name [string trim $name]
            if {$kind ne "wire"} {
                dict set directions $name $kind
                dict set ranges $name [list $left $right]
            }
        }
    } elseif {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
        set left [root [net_name $left]]
        set right [root [net_name $right]]
        if {$left eq $right} {
            continue
        }
        # a port must stay the name of its class
        if {[dict exists $directions [regsub {\[\d+\]$} $right ""]]} {
            dict set alias $left $right
        } else {
            dict set alias $right $left
        }
    } elseif {[regexp {^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$} $statement -> cell instance pins]} {
        if {![dict exists $subckts $cell]} {
            fail "cell $cell of instance $instance has no subcircuit in $cells_path"
        }
        set connections [dict create]
        foreach {-> pin expression} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $pins] {
            if {[string trim $expression] ne ""} {
                dict set connections $pin [net_name $expression]
            }
        }
        lappend instances [list [string trimleft $instance \\] $cell $connections]
    } else {
        fail "cannot read the statement '$statement'"
    }
}

# ports, one bit each
set port_bits {}
foreach port $port_names {
    if {![dict exists $directions $port]} {
        fail "port $port has no direction"
    }
    lassign [dict get $directions $port] direction
    lassign [dict get $ranges $port] left right
    if {$left eq ""} {
        lappend port_bits $port
        continue
    }
    set step [expr {$left >= $right ? -1 : 1}]
    for {set index $left} {$index != $right + $step} {incr index $step} {
        lappend port_bits "$port\[$index\]"
    }
}
foreach bit $port_bits {
    if {[root $bit] ne $bit} {
        fail "ports $bit and [root $bit] are joined by assign, which needs a buffer cell"
    }
}

# one SPICE name a net, checked for clashes (ngspice ignores case)
set spice_names [dict create]
set owners [dict create]
proc node {net} {
    global spice_names owners
    set net [root $net]
    if {[dict exists $spice_names $net]} {
        return [dict get $spice_names $net]
    }
    set name [spice_name $net]
    if {[string tolower $name] in {vdd vss 0}} {
        fail "net $net would be named as a supply"
    }
    set key [string tolower $name]
    if {[dict exists $owners $key]} {
        fail "nets [dict get $owners $key] and $net would both be named $name"
    }
    dict set owners $key $net
    dict set spice_names $net $name
    return $name
}
set port_nodes [lmap bit $port_bits {node $bit}]

# instances
set lines {}
set driven [dict create]
set loads [dict create]
foreach instance $instances {
    lassign $instance name cell connections
    set cell_outputs {}
    if {[dict exists $outputs $cell]} {
        set cell_outputs [dict get $outputs $cell]
    }
    set nodes {}
    foreach pin [dict get $subckts $cell] {
        switch -- $pin {
            VPWR - VPB {lappend nodes VDD}
            VGND - VNB {lappend nodes VSS}
            default {
                if {[dict exists $connections $pin]} {
                    set net [dict get $connections $pin]
                    lappend nodes [node $net]
                    if {$pin in $cell_outputs} {
                        dict lappend driven [root $net] "$name.$pin"
                    } else {
                        dict lappend loads [root $net] "$name.$pin"
                    }
                    dict unset connections $pin
                } elseif {$pin in $cell_outputs} {
                    lappend nodes [node "${name}.$pin"]
                } else {
                    fail "input $pin of $name ($cell) is not connected"
                }
            }
        }
    }
    if {[dict size $connections] > 0} {
        fail "$name ($cell) has pins [dict keys $connections] that its subcircuit lacks"
    }
    lappend lines "x[spice_name $name] [join $nodes] $cell"
}

# every output port driven once
foreach bit $port_bits port $port_nodes {
    set direction [dict get $directions [regsub {\[\d+\]$} $bit ""]]
    if {$direction eq "output" && ![dict exists $driven $bit]} {
        fail "output $bit is driven by no cell"
    }
}
dict for {net drivers} $driven {
    if {[llength $drivers] > 1} {
        fail "net $net is driven by [join $drivers {, }]"
    }
}
dict for {net pins} $loads {
    set port [regsub {\[\d+\]$} $net ""]
    if {![dict exists $driven $net] && !([dict exists $directions $port] && [dict get $directions $port] eq "input")} {
        fail "net $net feeds [join $pins {, }] and is driven by nothing"
    }
}

# write, supplies first and buses from the left index (TRIM[4] is TRIM_4)
puts "* $top on sky130_fd_sc_hd cells, from [file tail $netlist_path]"
set header ".subckt $top VDD VSS"
foreach port $port_nodes {
    if {[string length "$header $port"] > 100} {
        puts $header
        set header "+"
    }
    append header " $port"
}
puts $header
puts [join $lines "\n"]
if {$wire_ff ne "" && $wire_ff > 0} {
    puts ""
    puts "* wire loads"
    foreach key [lsort [dict keys $owners]] {
        set name [dict get $spice_names [dict get $owners $key]]
        puts "cw_$name $name VSS ${wire_ff}f"
    }
}
puts ".ends $top"
