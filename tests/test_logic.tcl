#!/usr/bin/env tclsh
# Known answers for benches/logic.tcl. A case that misses stays listed and prints MISS.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases logic]
source [file join $root benches logic.tcl]

set passed 0
set failed 0

proc outcome {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS logic $name"
    } else {
        incr failed
        puts "FAIL logic $name: [string map {\n { | }} $detail]"
    }
}

proc read_case {name} {
    global cases
    set file [open [file join $cases $name.log]]
    set text [read $file]
    close $file
    return $text
}

# log parsers: a count, or fail
set expected {
    bench_failures bench_pass        0
    bench_failures bench_dead_time   13
    bench_failures bench_no_summary  fail
    bench_failures bench_garbled     fail
    bench_failures bench_lost_fail   fail
    bench_failures bench_no_finish   fail
    bench_failures bench_twice       fail
    bench_failures bench_no_checks   fail
    bench_failures reset_pass        fail
    reset_unknowns reset_pass        0
    reset_unknowns reset_no_por      150
    reset_unknowns reset_garbled     fail
    reset_unknowns reset_no_summary  fail
    reset_unknowns reset_no_samples  fail
    reset_unknowns bench_pass        fail
}

foreach {parser name want} $expected {
    set status [catch {$parser [read_case $name]} result]
    if {$want eq "fail"} {
        outcome "$parser $name" [expr {$status != 0}] $result
    } else {
        outcome "$parser $name" [expr {$status == 0 && $result == $want}] $result
    }
}

# whole bench: inputs that must stop it with a non-zero exit
set env(SIGNOFF_DIR) [file join $root build test_logic]
set script [file join $root benches logic.tcl]
set runs [list \
    missing_params [list [file join $root tests cases logic model_finishes_early.sv] \
                         [file join $cases no_such.params]] \
    missing_model  [list [file join $cases no_such_model.sv] [file join $cases cases.params]] \
    garbled_model  [list [file join $cases model_garbled.sv] [file join $cases cases.params]] \
    early_finish   [list [file join $cases model_finishes_early.sv] [file join $cases cases.params]] \
]
foreach {name arguments} $runs {
    set status [catch {exec tclsh $script {*}$arguments 2>@1} output]
    outcome "run $name" [expr {$status != 0 && ![regexp -line {^failures = } $output]}] $output
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
