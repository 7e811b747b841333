#!/usr/bin/env tclsh
# tools/cells_spice.tcl on small netlists in tests/cases/cells_spice.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cells_spice]

proc convert {name args} {
    global root cases
    exec tclsh [file join $root tools cells_spice.tcl] [file join $cases $name.v] \
        [file join $cases cells.spice] [file join $cases cells.v] {*}$args
}

proc lines {text pattern} {
    lsearch -all -inline -regexp [split $text "\n"] $pattern
}

test ports {supplies first, then ports with buses from the left index} -body {
    lines [convert good] {^\.subckt}
} -result {{.subckt toggle VDD VSS CLK RST_N Q_1 Q_0 TIE}}

test instances {kit port order, supplies, assigns and open outputs} -body {
    lines [convert good] {^x}
} -result [list \
    {xstate_0__DFF_PN0_ CLK _0_ RST_N VSS VSS VDD VDD Q_0 sky130_fd_sc_hd__dfrtp_1} \
    {x_1_ Q_0 VSS VSS VDD VDD _0_ sky130_fd_sc_hd__inv_1} \
    {x_2_ Q_0 _0_ VSS VSS VDD VDD _2__COUT Q_1 sky130_fd_sc_hd__ha_1} \
    {x_3_ VSS VSS VDD VDD TIE _3__LO sky130_fd_sc_hd__conb_1}]

test wire_loads {one load a net when asked} -body {
    list [llength [lines [convert good] {^cw_}]] [lines [convert good 1.5] {^cw_Q_0 }] \
        [llength [lines [convert good] {^c}]]
} -result {0 {{cw_Q_0 Q_0 VSS 1.5f}} 0}

test port_order {the caller's port order, buses still from the left index} -body {
    lines [convert good 0 {TIE Q CLK RST_N}] {^\.subckt}
} -result {{.subckt toggle VDD VSS TIE Q_1 Q_0 CLK RST_N}}

test port_order_wrong {a port order that misses a port fails} -body {
    convert good 0 {TIE Q CLK}
} -returnCodes error -match glob -result {*PORTS 'TIE Q CLK' are not the ports of toggle*}

foreach {name message} {
    constant     {*constant 1'b1*}
    open_input   {*input B of _2_*not connected*}
    port_assign  {*ports Q?1? and Q?0? are joined*}
    unknown_cell {*sky130_fd_sc_hd__inv_8*no subcircuit*}
    clash        {*nets a and A would both be named A*}
    undriven     {*net b feeds _3_.A and is driven by nothing*}
    double_driver {*net Y is driven by _1_.Y, _2_.Y*}
} {
    test $name "$name fails" -body {
        convert $name
    } -returnCodes error -match glob -result $message
}

test missing {a missing netlist fails} -body {
    convert absent
} -returnCodes error -match glob -result {*cannot read*absent.v*}

# Makefile tally reads the last line
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
