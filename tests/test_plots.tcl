#!/usr/bin/env tclsh
# Known answers for the measurements in tools/plots.py, run in KLayout's Python as the plots are.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases plots]
set env(QT_QPA_PLATFORM) offscreen

# case, then the figures it must print, or fail
set expected {
    rail_good       {t_good_us 4.75 done_us 3 rail_mean_v -1.2 ripple_mv 6}
    rail_late_done  {t_good_us 6 done_us 6 rail_mean_v -1.2 ripple_mv 6}
    rail_positive   {t_good_us 15.5 rail_mean_v 1.2 ripple_mv 6}
    rail_short      fail
    rail_no_cal     fail
    rail_no_edge    fail
    rail_ragged     fail
    rail_text       fail
    rail_nan        fail
    rail_backwards  fail
    rail_missing    fail
    switch_good     {il_db 0.69 iso_db 41}
    switch_swapped  {il_db 0.69 iso_db 41}
    switch_narrow   fail
    switch_no_iso   fail
    spur_good       {spur_dbm -95 spur_hz 2e7}
    spur_swapped    {spur_dbm -95 spur_hz 4e7}
    spur_ragged     fail
    spur_text       fail
    spur_backwards  fail
    spur_empty      fail
}

proc measure {kind path} {
    global root
    exec klayout -z -r [file join $root tools plots.py] -rd check=$kind -rd file=$path 2>@1
}

set passed 0
set failed 0
foreach {name want} $expected {
    set kind [lindex [split $name _] 0]
    set status [catch {measure $kind [file join $cases $name.txt]} output]
    if {$want eq "fail"} {
        set ok [expr {$status != 0}]
    } else {
        set ok [expr {$status == 0}]
        foreach {figure value} $want {
            if {![regexp "(?n)^$figure = (\\S+)$" $output -> got]
                || abs($got - $value) > 1e-6 * max(1.0, abs($value))} {
                set ok 0
            }
        }
    }
    if {$ok} {
        incr passed
        puts "PASS plots $name"
    } else {
        incr failed
        puts "FAIL plots $name: [string map {\n { | }} $output]"
    }
}

# every plot drawn from the known cases, each small enough to commit
set out [file join $root build test_plots]
file delete -force $out
file mkdir $out
set layouts [lsort [glob -nocomplain [file join $root doc layout_*.png]]]
set status [catch {
    exec klayout -z -r [file join $root tools plots.py] -rd out_dir=$out \
        -rd rail=[file join $cases rail_good.txt] \
        -rd "switch=typical=[file join $cases switch_good.txt] slow=[file join $cases switch_swapped.txt]" \
        -rd spur=[file join $cases spur_good.txt] -rd "layouts=$layouts" 2>@1
} output]
set ok [expr {$status == 0 && [llength $layouts] > 0}]
foreach png {plot_rail plot_switch plot_spur plot_core} {
    set path [file join $out $png.png]
    if {![file exists $path] || [file size $path] > 60000} {
        set ok 0
    }
}
if {$ok} {
    incr passed
    puts "PASS plots drawn"
} else {
    incr failed
    puts "FAIL plots drawn: [string map {\n { | }} $output]"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
