#!/usr/bin/env tclsh
# Folds the parallel fingers of an extracted cell into one kit device each, for simulation.
#
# Fingers that share all four nets, the model, w, l and every other size become one instance with
# m and mult set to their count. m keeps the nominal netlist exactly as extracted, and mult gives the
# kit's mismatch the summed area, so the group draws once with the spread of all its fingers
# together. A summed w would not do: the kit's threshold and model bin depend on w itself.
# Devices with all four terminals on one net are dropped, and parallel capacitors are summed.
#
# usage: merge_fingers.tcl EXTRACTED.spice > MERGED.spice

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

proc number {text where} {
    if {![string is double -strict $text]} {
        fail "$where: '$text' is not a number"
    }
    return $text
}

if {[llength $argv] != 1} {
    fail "usage: merge_fingers.tcl EXTRACTED.spice"
}
set path [lindex $argv 0]
if {[catch {open $path r} channel]} {
    fail "cannot read $path"
}
set text [read $channel]
close $channel
set text [regsub -all {\n\+} $text " "]

set header {}
set subckt ""
set ended 0
set groups [dict create]
set order {}
set caps [dict create]
set cap_order {}
set dropped 0
set passed {}
set line_number 0

foreach line [split $text "\n"] {
    incr line_number
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
        if {$subckt eq ""} {
            lappend header $line
        }
        continue
    }
    set first [string tolower [lindex $words 0]]
    set where "line $line_number"

    # subcircuit frame
    if {$first eq ".subckt"} {
        if {$subckt ne ""} {
            fail "$where: a second .subckt; the extracted cell must be flat"
        }
        set subckt $line
        continue
    }
    if {$first eq ".ends"} {
        if {$subckt eq ""} {
            fail "$where: .ends before .subckt"
        }
        set ended 1
        set ends $line
        continue
    }
    if {$subckt eq "" || $ended} {
        fail "$where: '$line' outside the subcircuit"
    }

    # capacitors, summed over each pair of nets
    if {[string index $first 0] eq "c"} {
        if {[llength $words] != 4} {
            fail "$where: capacitor '$line' is not NAME A B VALUE"
        }
        lassign $words name a b value
        set value [number $value $where]
        if {$a eq $b} {
            continue
        }
        set pair [lsort [list $a $b]]
        if {![dict exists $caps $pair]} {
            dict set caps $pair 0.0
            lappend cap_order $pair
        }
        dict set caps $pair [expr {[dict get $caps $pair] + $value}]
        continue
    }

    # kit devices: X D G S B MODEL key=value ... for a transistor
    if {[string index $first 0] ne "x"} {
        fail "$where: '$line' is neither a kit device nor a capacitor"
    }
    set nets [lsearch -regexp $words {=}]
    if {$nets < 0} {
        set nets [llength $words]
    }
    if {$nets < 4} {
        fail "$where: device '$line' has too few fields"
    }
    if {$nets != 6 || ![string match *fet* [lindex $words 5]]} {
        lappend passed $line
        continue
    }
    lassign $words name drain gate source body model
    set sizes [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            fail "$where: '$word' is not key=value"
        }
        dict set sizes [string tolower $key] [number $value $where]
    }
    foreach key {w l} {
        if {![dict exists $sizes $key]} {
            fail "$where: device $name has no $key"
        }
    }
    if {$drain eq $gate && $gate eq $source && $source eq $body} {
        incr dropped
        continue
    }

    set count 1
    foreach key {m mult} {
        if {[dict exists $sizes $key]} {
            set count [dict get $sizes $key]
            dict unset sizes $key
        }
    }
    foreach key {ad as pd ps} {
        if {![dict exists $sizes $key]} {
            dict set sizes $key 0
        }
    }

    # one orientation a group: the net that sorts first is the drain
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $sizes as] [dict get $sizes ad]] area_d area_s
        lassign [list [dict get $sizes ps] [dict get $sizes pd]] perim_d perim_s
        dict set sizes ad $area_d
        dict set sizes as $area_s
        dict set sizes pd $perim_d
        dict set sizes ps $perim_s
    }
    set shape [dict create]
    foreach key [lsort [dict keys $sizes]] {
        if {$key ni {ad as pd ps}} {
            dict set shape $key [dict get $sizes $key]
        }
    }
    set group [list $model $drain $gate $source $body $shape]
    if {![dict exists $groups $group]} {
        dict set groups $group [dict create name $name count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        lappend order $group
    }
    set entry [dict get $groups $group]
    dict set entry count [expr {[dict get $entry count] + $count}]
    foreach key {ad as pd ps} {
        dict set entry $key [expr {[dict get $entry $key] + $count * [dict get $sizes $key]}]
    }
    dict set groups $group $entry
}

if {$subckt eq "" || !$ended} {
    fail "$path holds no complete .subckt"
}
if {![llength $order] && ![llength $passed]} {
    fail "$path holds no device"
}

# merged netlist
foreach line $header {
    puts $line
}
puts "* fingers merged by tools/merge_fingers.tcl: [llength $order] devices from the extracted cell, $dropped shorted dropped"
puts $subckt
foreach group $order {
    lassign $group model drain gate source body shape
    set entry [dict get $groups $group]
    set count [dict get $entry count]
    set words [list [dict get $entry name] $drain $gate $source $body $model]
    dict for {key value} $shape {
        lappend words $key=$value
    }
    foreach key {ad as pd ps} {
        lappend words $key=[format %.6g [expr {[dict get $entry $key] / $count}]]
    }
    if {$count != 1} {
        lappend words m=[format %.6g $count] mult=[format %.6g $count]
    }
    puts [join $words " "]
}
foreach line $passed {
    puts $line
}
set index 0
foreach pair $cap_order {
    lassign $pair a b
    puts "Cm$index $a $b [format %.6g [dict get $caps $pair]]"
    incr index
}
puts $ends
