#!/usr/bin/env tclsh
# Logic bench: the self-checking testbench around the model and the reset test, both in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]

# figure lines of a log, keyed by name; a name printed twice is an error
proc figures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "$name is printed twice"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc count_of {found name} {
    if {![dict exists $found $name]} {
        error "no '$name = N' line"
    }
    set value [dict get $found $name]
    if {![string is digit -strict $value]} {
        error "$name = $value is not a count"
    }
    return [scan $value %d]
}

proc require_finish {log what} {
    if {![regexp {\$finish called} $log]} {
        error "$what ended without \$finish"
    }
}

# failures from the testbench log; every failure must have its FAIL line
proc bench_failures {log} {
    require_finish $log "the testbench"
    if {[regexp -line {^logic bench ended before its last check$} $log]} {
        error "the testbench ended before its last check"
    }
    if {![regexp -line {^logic bench: (\d+) checks$} $log -> checks] || $checks == 0} {
        error "the testbench ran no checks"
    }
    set failures [count_of [figures $log] failures]
    set reported [regexp -all -line {^FAIL } $log]
    if {$reported != $failures} {
        error "failures = $failures but $reported FAIL lines"
    }
    return $failures
}

# unknown output bits from the reset test log
proc reset_unknowns {log} {
    require_finish $log "the reset test"
    if {![regexp -line {^reset test: (\d+) samples$} $log -> samples] || $samples == 0} {
        error "the reset test took no samples"
    }
    return [count_of [figures $log] x_after_reset]
}

# Icarus returns 0 after some unsupported constructs, which it reports as "sorry".
proc compile {output args} {
    if {[catch {exec iverilog -g2012 -o $output {*}$args 2>@1} log]} {
        error "iverilog failed:\n$log"
    }
    if {[regexp -nocase {sorry:|error:} $log]} {
        error "iverilog:\n$log"
    }
}

proc simulate {program log_path} {
    set status [catch {exec vvp -n $program 2>@1} log]
    set file [open $log_path w]
    puts $file $log
    close $file
    if {$status} {
        error "vvp failed, see $log_path"
    }
    return $log
}

proc main {args} {
    global root
    set model [file normalize [lindex [concat $args $root/rtl/namib_model.sv] 0]]
    set params [lindex [concat [lrange $args 1 end] $root/tests/cases/logic/model_tt.params] 0]
    set params [file normalize $params]
    set ctrl $root/rtl/namib_ctrl.sv
    cd $root
    foreach path [list $ctrl $model $params benches/logic_tb.sv benches/logic_reset.sv] {
        if {![file readable $path]} {
            error "missing $path"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir build/logic
    }
    file mkdir $dir

    # testbench around the model
    compile $dir/logic_tb.vvp -s logic_tb "-DMODEL_PARAMS=\"$params\"" \
        benches/logic_tb.sv $model $ctrl
    set log [simulate $dir/logic_tb.vvp $dir/logic_tb.log]
    foreach line [regexp -all -inline -line {^(?:FAIL|logic bench:) .*$} $log] {
        puts $line
    }
    set failures [bench_failures $log]

    # reset test on the logic alone
    compile $dir/logic_reset.vvp -s logic_reset benches/logic_reset.sv $ctrl
    set log [simulate $dir/logic_reset.vvp $dir/logic_reset.log]
    foreach line [regexp -all -inline -line {^(?:UNKNOWN|reset test:) .*$} $log] {
        puts $line
    }
    set unknowns [reset_unknowns $log]

    puts "failures = $failures"
    puts "x_after_reset = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main {*}$argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
