#!/usr/bin/env tclsh
# Known answers for tools/merge_fingers.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools merge_fingers.tcl]
set cases [file join $root tests cases merge]
set passed 0
set failed 0

proc check {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS merge $name"
    } else {
        incr failed
        puts "FAIL merge $name: $detail"
    }
}

proc run {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args} output]
    return [list $status $output]
}

proc lines_of {output pattern} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp $pattern $line]} {
            lappend found $line
        }
    }
    return $found
}

# fingers in both orientations, a wider device kept apart, a device already with m, a shorted dummy
lassign [run [file join $cases good.spice]] status output
set want [list \
    "X0 VSS a y VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.2 as=0.3 pd=2 ps=3 m=2 mult=2" \
    "X2 VSS a y VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.1 as=0.2 pd=1 ps=2" \
    "X4 VDD b y VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1 as=0.1 pd=1 ps=1 m=4 mult=4"]
check devices [expr {$status == 0 && [lines_of $output {^X[0-5] }] eq $want}] $output
check other_devices_kept [expr {[lines_of $output {^X6 }] eq {{X6 y VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10}}}] $output
check capacitors_summed [expr {[lines_of $output {^C}] eq {{Cm0 a y 3e-15} {Cm1 VSS y 3e-15}}}] $output
check frame [expr {[lindex [lines_of $output {^\.subckt}] 0] eq ".subckt cell A B Y VDD VSS"
    && [lindex [lines_of $output {^\.ends}] 0] eq ".ends cell"}] $output

# inputs that must fail
foreach {name file} {
    garbled_size garbled.spice
    no_width no_width.spice
    unended unended.spice
    nested nested.spice
    missing_file nothere.spice
} {
    lassign [run [file join $cases $file]] status output
    check $name [expr {$status != 0}] $output
}
lassign [run] status output
check no_argument [expr {$status != 0}] $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
