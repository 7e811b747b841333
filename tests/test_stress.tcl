#!/usr/bin/env tclsh
# Known answers for tools/stress.tcl. A case that misses stays listed and prints MISS.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases stress]

# files of a case, then vmax_v and vpeak_v, or fail
set expected {
    pulses          {1.95 2.1}
    pulses_swapped  {1.95 2.1}
    negative        {1.8 1.8}
    ragged          fail
    text            fail
    backwards       fail
    short           fail
    brief           fail
    missing         fail
    {pulses second_run}  {1.97 2.1}
    {second_run pulses}  {1.97 2.1}
    {pulses ragged}      fail
}

set passed 0
set failed 0
foreach {name want} $expected {
    set paths {}
    foreach part $name {
        lappend paths [file join $cases $part.txt]
    }
    set status [catch {exec tclsh [file join $root tools stress.tcl] {*}$paths} output]
    if {$want eq "fail"} {
        set ok [expr {$status != 0}]
    } else {
        set ok [expr {$status == 0
            && [regexp {vmax_v = (\S+)} $output -> vmax]
            && [regexp {vpeak_v = (\S+)} $output -> vpeak]
            && abs($vmax - [lindex $want 0]) < 1e-3
            && abs($vpeak - [lindex $want 1]) < 1e-3}]
    }
    if {$ok} {
        incr passed
        puts "PASS stress $name"
    } else {
        incr failed
        puts "FAIL stress $name: [string map {\n { | }} $output]"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
