#!/usr/bin/env tclsh
# Known answers for tools/diode_rs.tcl, and the committed includes against a fresh run.

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools diode_rs.tcl]
set cases [file join $root tests cases diode_rs]
set passed 0
set failed 0

proc check {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS diode_rs $name"
    } else {
        incr failed
        puts "FAIL diode_rs $name: $detail"
    }
}

proc run {folder args} {
    global tool
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh $tool {*}$args} output]
    cd $here
    return [list $status $output]
}

# two arms: three diodes each, rs times 1e12, paths through both levels
lassign [run [file join $cases good] xp=pair] status output
set want {
    "set kit_diodes = ( xp.xone.xdb1:ndiode xp.xone.xpw1:diodeint xp.xone.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode xp.xtwo.xdb1:ndiode xp.xtwo.xpw1:diodeint xp.xtwo.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode )"
    "set kit_diode_rs = ( 981 900 900 981 900 900 )"
}
set ok [expr {$status == 0}]
foreach line $want {
    if {[string first $line $output] < 0} {
        set ok 0
    }
}
check pair $ok $output

# two tops in one block
lassign [run [file join $cases good] xa=arm xb=arm] status output
check two_tops [expr {$status == 0 && [string first "set kit_diode_rs = ( 981 900 900 981 900 900 )" $output] >= 0
    && [string first "xb.xpw1:diodeint" $output] >= 0}] $output

# inputs that must fail
lassign [run [file join $cases unknown] x=odd] status output
check unknown_diode [expr {$status != 0}] $output
lassign [run [file join $cases good] x=nothere] status output
check missing_cell [expr {$status != 0}] $output
lassign [run [file join $cases good] pair] status output
check garbled_argument [expr {$status != 0}] $output
lassign [run [file join $cases good]] status output
check no_argument [expr {$status != 0}] $output
lassign [run $cases x=pair] status output
check no_netlists [expr {$status != 0}] $output

# committed includes equal a fresh run
foreach {file arguments} {
    benches/diodes_namib_analog.inc {xa=namib_analog}
    benches/diodes_switch.inc {xvona=nb_von xls1a=nb_ls xlh1a=nb_ls xls2a=nb_ls xlh2a=nb_ls xswa=nb_spdt xvonb=nb_von xls1b=nb_ls xlh1b=nb_ls xls2b=nb_ls xlh2b=nb_ls xswb=nb_spdt}
    benches/diodes_h3.inc {xvon=nb_von xls1=nb_ls xlh1=nb_ls xls2=nb_ls xlh2=nb_ls xsw=nb_spdt}
    benches/diodes_clamp.inc {xdut=nb_clamp xoff=nb_clamp}
} {
    lassign [run $root {*}$arguments] status output
    set channel [open [file join $root $file] r]
    set committed [string trim [read $channel]]
    close $channel
    check [file tail $file] [expr {$status == 0 && $committed eq [string trim $output]}] "differs from a fresh run"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
