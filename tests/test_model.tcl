#!/usr/bin/env tclsh
# Known answers for tools/spur.tcl and the model's parameter file. A case that misses stays listed
# and prints MISS.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]

# rail, coupling, then spur_dbm and spur_hz, or fail
# A tone of A volts through a coupling H gives 10 log10((A H)^2 / 100 / 1 mW) dBm.
set expected {
    sine               flat               {-110.0 1.03e6}
    two_tones          flat               {-103.98 3e6}
    two_tones_swapped  flat               {-103.98 1e6}
    two_tones          rising             {-114.44 3e6}
    two_tones_swapped  rising             {-120.46 3e6}
    garbled            flat               fail
    no_interval        flat               fail
    short              flat               fail
    missing            flat               fail
    sine               missing            fail
    sine               low_top            fail
    sine               falling_frequency  fail
    sine               three_columns      fail
}

set passed 0
set failed 0
foreach {rail coupling want} $expected {
    set name "$rail $coupling"
    set status [catch {exec tclsh [file join $root tools spur.tcl] \
        [file join $cases $rail.txt] [file join $cases $coupling.txt]} output]
    if {$want eq "fail"} {
        set ok [expr {$status != 0}]
    } else {
        # within 0.5 dB, and within two bins (78 kHz each) of the tone
        set ok [expr {$status == 0
            && [regexp {spur_dbm = (\S+)} $output -> dbm]
            && [regexp {spur_hz = (\S+)} $output -> hz]
            && abs($dbm - [lindex $want 0]) < 0.5
            && abs($hz - [lindex $want 1]) < 160e3}]
    }
    if {$ok} {
        incr passed
        puts "PASS spur $name"
    } else {
        incr failed
        puts "FAIL spur $name: [string map {\n { | }} $output]"
    }
}

# The written spectrum peaks where spur_dbm says, and two tones keep their 6 dB step.
set build [file join $root build tests model]
file mkdir $build
set spectrum [file join $build two_tones_spectrum.txt]
set status [catch {exec tclsh [file join $root tools spur.tcl] [file join $cases two_tones.txt] \
    [file join $cases flat.txt] $spectrum} output]
set ok 0
if {$status == 0 && [file exists $spectrum]} {
    set peaks [lsort -real -decreasing -index 1 [split [string trim [exec cat $spectrum]] "\n"]]
    set first [lindex $peaks 0]
    set second ""
    foreach line $peaks {
        if {abs([lindex $line 0] - [lindex $first 0]) > 500e3} {
            set second $line
            break
        }
    }
    set ok [expr {$second ne ""
        && abs([lindex $first 1] - -103.98) < 0.5 && abs([lindex $first 0] - 3e6) < 160e3
        && abs([lindex $first 1] - [lindex $second 1] - 6.02) < 0.5
        && abs([lindex $second 0] - 1e6) < 160e3}]
}
if {$ok} {
    incr passed
    puts "PASS spectrum two_tones"
} else {
    incr failed
    puts "FAIL spectrum two_tones: $output"
}

# The model must stop on a parameter file that is missing, lacks an entry or has a bad line.
set build [file join $root build tests model]
file mkdir $build
set sources [list [file join $root benches model_bench.sv] [file join $root rtl namib_model.sv] \
    [file join $root rtl namib_ctrl.sv]]
set params_cases [list \
    good [file join $root tests cases logic model_tt.params] pass \
    missing [file join $cases absent.params] fail \
    no_lsb [file join $cases no_lsb.params] fail \
    garbled [file join $cases garbled.params] fail \
]
foreach {name path want} $params_cases {
    set binary [file join $build model_$name]
    set status [catch {
        exec iverilog -g2012 -o $binary -DMODEL_PARAMS="$path" \
            -DMODEL_RAIL="[file join $build rail_$name.txt]" {*}$sources
        exec vvp -n $binary +por_ns=2100 2>@1
    } output]
    if {$want eq "fail"} {
        set ok [expr {$status != 0}]
    } else {
        set ok [expr {$status == 0 && [regexp {model_t_good_us = \S+} $output]}]
    }
    if {$ok} {
        incr passed
        puts "PASS params $name"
    } else {
        incr failed
        puts "FAIL params $name: [string map {\n { | }} [string range $output 0 400]]"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
