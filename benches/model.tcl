#!/usr/bin/env tclsh
# Model bench: block runs at the corner, the model in Icarus, and the transistor start-up beside it.

set root [pwd]
# namib_bench.inc names its files under $ROOT, which ngspice reads from the environment
set env(ROOT) $root
source [file join $root tools spur.tcl]

set running {}

# A failed bench also stops the simulators that it started.
proc fail {message} {
    foreach pid $::running {
        catch {exec kill $pid}
    }
    puts stderr "model: $message"
    exit 1
}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

set work [env_value SIGNOFF_DIR]
set header [env_value SIGNOFF_HEADER]
set netlist [env_value SIGNOFF_NETLIST]
set corner [env_value SIGNOFF_CORNER]
set vdd [env_value SIGNOFF_VDD]
set seed 1
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set seed $env(SIGNOFF_SEED)
}

# ngspice settings of every run here, the kit's compatibility mode among them
set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $channel

# deck from a template: title, the corner's header and cells, the template's body, diode fixes
proc write_deck {name template diodes} {
    set channel [open [file join $::root benches $template] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set body [string map [list {$ROOT} $::root] [join [lrange $lines 1 end] "\n"]]

    # Bench includes are copied in, because d_cosim reads its path literally and ngspice does
    # not put $ROOT into a model's string. The logic runs from a copy in the run folder.
    while {[regexp -line "^\\.include ([string map {. \\.} $::root]/benches/\\S+\\.inc)\\s*$" $body line path]} {
        set channel [open $path r]
        set text [string map [list {$ROOT} $::root] [read $channel]]
        close $channel
        set logic [file join $::root build rtl bench_ctrl]
        if {[string first $logic $text] >= 0} {
            if {![file exists $logic]} {
                fail "$logic is missing: run make logic"
            }
            file copy -force $logic [file join $::work bench_ctrl]
            set text [string map [list $logic ./bench_ctrl] $text]
        }
        set at [string first $line $body]
        set body [string replace $body $at [expr {$at + [string length $line] - 1}] $text]
    }

    set text [lindex $lines 0]\n
    append text ".include $::header\n.include $::netlist\n"
    if {[llength $diodes]} {
        set include [file join $::work diodes_$name.inc]
        if {[catch {exec tclsh [file join $::root tools diode_rs.tcl] {*}$diodes > $include} message]} {
            fail "diode_rs for $name: $message"
        }
        append text ".include $include\n"
    }
    append text $body
    set path [file join $::work $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ngspice in the background, its exit status and process id in files beside its log
proc start_deck {name} {
    set script "cd [list $::work] && { ngspice -b $name.sp > $name.log 2>&1 & echo \$! > $name.pid;\
        wait \$!; echo \$? > $name.status; }"
    file delete [file join $::work $name.pid] [file join $::work $name.status]
    exec sh -c $script &
    set pid_file [file join $::work $name.pid]
    for {set tries 0} {$tries < 100 && ![file exists $pid_file]} {incr tries} {
        after 100
    }
    if {[catch {
        set channel [open $pid_file r]
        set pid [string trim [read $channel]]
        close $channel
    }]} {
        fail "ngspice did not start for $name"
    }
    lappend ::running $pid
    return [list $name [clock milliseconds]]
}

proc wait_deck {job} {
    lassign $job name started
    set status_file [file join $::work $name.status]
    # two hours at most, far beyond the bench's time-out
    for {set polls 0} {![file exists $status_file]} {incr polls} {
        if {$polls > 14400} {
            fail "$name did not finish"
        }
        after 500
    }
    after 100
    set channel [open $status_file r]
    set status [string trim [read $channel]]
    close $channel
    set log [file join $::work $name.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    puts "$name ran [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    if {$status ne "0"} {
        fail "$name: ngspice exited with $status (see $log)"
    }
    if {[regexp -line {^(Error|ERROR)|aborted|Timestep too small|singular matrix} $text line]} {
        fail "$name: $line (see $log)"
    }
    set values [dict create]
    foreach {all key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$name: $key = $value is not a number"
        }
        dict set values $key $value
    }
    return $values
}

proc need {values names deck} {
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$deck printed no $name"
        }
    }
}

# decks and the kit diodes under each
set switch_diodes {xvona=nb_von xls1a=nb_ls xlh1a=nb_ls xls2a=nb_ls xlh2a=nb_ls xswa=nb_spdt
    xvonb=nb_von xls1b=nb_ls xlh1b=nb_ls xls2b=nb_ls xlh2b=nb_ls xswb=nb_spdt
    xlsca=nb_ls xclampa=nb_clamp xwells1=nb_pump_wells xwells2=nb_pump_wells}
write_deck startup model_startup.sp {}
write_deck pump model_pump.sp {xmain_wells=nb_pump_wells xboost_wells=nb_pump_wells xalone_wells=nb_pump_wells}
write_deck comp model_comp.sp {}
write_deck misc model_misc.sp {xclamp=nb_clamp}
write_deck rail model_rail.sp $switch_diodes

# The start-up takes one simulator for most of the bench; the block runs share the other.
set startup_job [start_deck startup]

set pump [wait_deck [start_deck pump]]
set comp [wait_deck [start_deck comp]]
set misc [wait_deck [start_deck misc]]
set rail [wait_deck [start_deck rail]]

# parameter file
set pump_levels {0 -0.2 -0.4 -0.6 -0.8 -0.9 -1.0 -1.1 -1.2 -1.3}
set names {}
for {set level 0} {$level < [llength $pump_levels]} {incr level} {
    lappend names q_main_$level q_both_$level
}
need $pump $names pump
need $comp {comp_trip16 comp_lsb comp_cal_shift comp_delay comp_noise} comp
need $misc {div_k div_vref div_res clamp_res por_time} misc
need $rail {rail_cap coupling_max} rail

set params [file join $work model.params]
set channel [open $params w]
puts $channel "# generated by tclsh benches/model.tcl (the model bench of signoff/namib.toml) at $corner"
puts $channel "vdd $vdd"
puts $channel "vref [dict get $misc div_vref]"
foreach name {div_k div_res clamp_res} {
    puts $channel "$name [dict get $misc $name]"
}
foreach name {rail_cap} {
    puts $channel "$name [dict get $rail $name]"
}
puts $channel "load_res 240e3"
foreach name {comp_trip16 comp_lsb comp_cal_shift comp_delay comp_noise} {
    puts $channel "$name [dict get $comp $name]"
}
puts $channel "noise_seed $seed"
puts $channel "pump_points [llength $pump_levels]"
for {set level 0} {$level < [llength $pump_levels]} {incr level} {
    puts $channel "pump_v_$level [lindex $pump_levels $level]"
}
for {set level 0} {$level < [llength $pump_levels]} {incr level} {
    puts $channel "q_main_$level [dict get $pump q_main_$level]"
}
for {set level 0} {$level < [llength $pump_levels]} {incr level} {
    puts $channel "q_both_$level [dict get $pump q_both_$level]"
}
close $channel

# model in Icarus: start-up, then 2 ms of regulation at the 5 uA load
set model [file join $work model_bench]
set rail_samples [file join $work model_rail.txt]
if {[catch {exec iverilog -g2012 -o $model -DMODEL_PARAMS="$params" -DMODEL_RAIL="$rail_samples" \
        [file join $root benches model_bench.sv] [file join $root rtl namib_model.sv] \
        [file join $root rtl namib_ctrl.sv]} message]} {
    fail "iverilog: $message"
}
set por_ns [expr {[dict get $misc por_time] * 1e9}]
if {[catch {exec vvp -n $model +por_ns=$por_ns 2>@1} output]} {
    fail "model run: $output"
}
set channel [open [file join $work model_run.log] w]
puts $channel $output
close $channel
set model_values [dict create]
foreach {all key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
    dict set model_values $key $value
}
need $model_values {model_t_good_us model_rail_mean_v model_ripple_mv} "the model"

# spur at ANT
if {[catch {
    lassign [spur::read_rail $rail_samples] interval samples
    set coupling [spur::read_coupling [file join $work coupling.txt]]
    lassign [spur::worst $interval $samples $coupling] spur_dbm spur_hz
    spur::write_lines [file join $work spur_spectrum.txt] $interval $samples $coupling
} message]} {
    fail $message
}

# transistor start-up
set startup [wait_deck $startup_job]
need $startup {t_good_us settled_us} startup
if {[dict get $startup settled_us] < 1.0} {
    fail "the transistor rail left the band less than 1 us before the run ended"
}
set t_model [dict get $model_values model_t_good_us]
set t_transistors [dict get $startup t_good_us]
set error_pct [expr {abs($t_model - $t_transistors) / $t_transistors * 100.0}]

puts "model_t_good_us = $t_model"
puts "transistor_t_good_us = $t_transistors"
foreach name {model_rail_mean_v model_ripple_mv model_trim} {
    if {[dict exists $model_values $name]} {
        puts "$name = [dict get $model_values $name]"
    }
}
puts "coupling_max = [dict get $rail coupling_max]"
puts "spur_hz = [format %.6g $spur_hz]"
puts "spur_dbm = [format %.2f $spur_dbm]"
puts "startup_err_pct = [format %.3f $error_pct]"
