# nb_comp: StrongARM comparator with segment trim, drawn with the kit's device generators

# sizes
# Each side of the input pair is four units in the ABBA over BAAB quad, so a unit carries a
# quarter of the schematic's width. An even finger count keeps the drain in the middle.
set nb_comp_pair {w 6 l 0.5 nf 2}
set nb_comp_dummy {w 6 l 0.5 nf 1}
set nb_comp_half {w 0.42 l 0.15}
set nb_comp_unit {w 0.42 l 0.72}

# wiring
set nb_comp_pitch 0.6
set nb_comp_latch_link 3.4
set nb_comp_clear 1.6
set nb_comp_clear_sensitive 3.2


# Draw a generator cell and return its placement box in internal units.
# Without a guard ring the generator sets no FIXED_BBOX, so the cell's own box is used.
proc nb_comp_cell {cell gen params} {
    load $cell -silent
    set params [dict merge [sky130::sky130_fd_pr__${gen}_defaults] $params]
    sky130::sky130_fd_pr__${gen}_draw $params
    if {[dict get $params guard]} {
        set fixed [property FIXED_BBOX]
    } else {
        select top cell
        set fixed [box values]
        select clear
    }
    return $fixed
}

# Place a drawn cell with its origin at (x, y)
proc nb_comp_place {top cell fixed x y} {
    load $top
    set llx [expr {[lindex $fixed 0] + round($x * 200)}]
    set lly [expr {[lindex $fixed 1] + round($y * 200)}]
    box values $llx $lly $llx $lly
    getcell $cell
    select clear
}

# connection requests, drawn once the channel tracks are known
set nb_comp_requests {}

proc nb_comp_request {kind x y channel net} {
    lappend ::nb_comp_requests [list $kind $x $y $channel $net]
}

# One transistor of a logic row, gates contacted on top.
# The ring's bottom (anchor bottom) or top (anchor top) is put at edge_y.
# Strips drop to sd_channel, the gate rises to gate_channel, the ring ties down to ring_net.
proc nb_comp_device {top name gen params x edge_y anchor nets gate gate_channel sd_channel ring_net} {
    set cell ${top}_$name
    set params [dict merge {topc 1 botc 0 nf 1} $params]
    set ring [nb_comp_cell $cell $gen $params]

    set geometry [draw_geometry $gen $params]
    dict with geometry {}
    set ring_low [expr {[lindex $ring 1] / 200.0}]
    set ring_high [expr {[lindex $ring 3] / 200.0}]
    if {$anchor eq "bottom"} {
        set y [expr {$edge_y - $shift - $ring_low}]
    } else {
        set y [expr {$edge_y - $shift - $ring_high}]
    }
    nb_comp_place $top $cell $ring $x [expr {$y + $shift}]

    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set pad_y [expr {$y + $w / 2.0 + $gate_gap}]
    set bottom [expr {$y - $w / 2.0}]
    set reach [expr {max($l / 2.0 - 0.02, 0.145)}]
    draw_rect metal1 [expr {[lindex $strips 0] + $pitch / 2.0 - $reach}] [expr {$pad_y - 0.115}] \
        [expr {[lindex $strips end] - $pitch / 2.0 + $reach}] [expr {$pad_y + 0.115}]

    foreach strip $strips net $nets {
        nb_comp_request drop $strip $bottom $sd_channel $net
    }
    nb_comp_request rise $x $pad_y $gate_channel $gate
    set ring_x [expr {$x + [lindex $ring 0] / 200.0}]
    nb_comp_request tie $ring_x [expr {$y + $shift + $ring_low}] $sd_channel $ring_net
    return [list [expr {$x + [lindex $ring 0] / 200.0}] [expr {$x + [lindex $ring 2] / 200.0}] \
        [expr {$y + $shift + $ring_low}] [expr {$y + $shift + $ring_high}]]
}

# A row of devices from the left, each entry {name gen params nets gate gap_before}
proc nb_comp_row {top devices x edge_y anchor gate_channel sd_channel ring_net} {
    global nb_comp_boxes
    set nb_comp_boxes {}
    set extent {}
    foreach entry $devices {
        lassign $entry name gen params nets gate gap
        set cell ${top}_$name
        set ring [nb_comp_cell $cell $gen [dict merge {topc 1 botc 0 nf 1} $params]]
        set half [expr {([lindex $ring 2] - [lindex $ring 0]) / 400.0}]
        set x [expr {$x + $gap + $half}]
        set box [nb_comp_device $top $name $gen $params $x $edge_y $anchor $nets $gate \
            $gate_channel $sd_channel $ring_net]
        lappend nb_comp_boxes [list [string match *g5v0* $gen] {*}$box]
        set ::nb_comp_center($name) $x
        set x [expr {$x + $half}]
        if {$extent eq ""} {
            set extent $box
        } else {
            lassign $extent x1 x2 y1 y2
            lassign $box b1 b2 b3 b4
            set extent [list [expr {min($x1, $b1)}] [expr {max($x2, $b2)}] \
                [expr {min($y1, $b3)}] [expr {max($y2, $b4)}]]
        }
    }
    return $extent
}

# Track y of a net in a channel, set when the channels are stacked
proc nb_comp_track {channel net} {
    global nb_comp_tracks
    if {![info exists nb_comp_tracks($channel,$net)]} {
        error "nb_comp: no track for $net in channel $channel"
    }
    return $nb_comp_tracks($channel,$net)
}

proc nb_comp_touch {channel net x} {
    global nb_comp_span
    nb_comp_track $channel $net
    lappend nb_comp_span($channel,$net) $x
}

proc nb_comp_port {name index channel} {
    global nb_comp_span nb_comp_tracks
    set x [tcl::mathfunc::min {*}$nb_comp_span($channel,$name)]
    set y $nb_comp_tracks($channel,$name)
    box values ${x}um [expr {$y - 0.15}]um [expr {$x + 0.3}]um [expr {$y + 0.15}]um
    label $name c metal2
    port make $index
}


# Trim array, one column of segment units and one of switches a side.
# Empty rows hold dummy segments with source tied to drain.
proc nb_comp_trim {top x_center y_bottom} {
    global nb_comp_unit
    set pitch [expr {[dict get $nb_comp_unit w] + 0.64}]
    set rows 41
    set strip [expr {[dict get $nb_comp_unit l] / 2.0 + 0.145}]
    set seg_cell ${top}_seg
    set seg_ring [nb_comp_cell $seg_cell pfet_g5v0d10v5 \
        [dict merge $nb_comp_unit {m 41 poverlap 1 guard 1 topc 1 botc 1}]]
    set seg_half [expr {([lindex $seg_ring 3] - [lindex $seg_ring 1]) / 400.0}]
    set y_mid [expr {$y_bottom + $seg_half}]
    set row0 [expr {$y_mid - 20 * $pitch}]
    set ring_top [expr {$y_mid + $seg_half}]
    set ring_edge [expr {[lindex $seg_ring 2] / 200.0}]

    # The two columns' rings stay 0.92 um apart, close enough that their wells merge.
    set seg_offset [expr {$ring_edge + 0.46}]

    # side: sign, segment column x, switch column x, groups {first count gate node}
    set sides [list \
        [list -1 [expr {$x_center - $seg_offset}] [expr {$x_center - 6.2}] \
            {{1 16 trim4_bar seg4_p} {18 8 trim3_bar seg3_p} {27 4 trim2_bar seg2_p}
             {32 2 trim1_bar seg1_p} {35 1 trim0_bar seg0_p} {37 2 VDD seg_spare}} \
            drain_p INP] \
        [list 1 [expr {$x_center + $seg_offset}] [expr {$x_center + 6.2}] \
            {{1 16 TRIM4 seg4_n} {18 8 TRIM3 seg3_n} {27 4 TRIM2 seg2_n}
             {32 2 TRIM1 seg1_n} {35 1 TRIM0 seg0_n} {37 1 VSS seg_center} {39 1 cal_bar seg_cal}} \
            drain_n INN]]

    set rises {}
    foreach side $sides {
        lassign $side sign x_seg x_sw groups drain gate
        nb_comp_place $top $seg_cell $seg_ring $x_seg $y_mid
        set source_x [expr {$x_seg + $sign * $strip}]
        set drain_x [expr {$x_seg - $sign * $strip}]
        set common_x [expr {$x_sw + $sign * 0.22}]
        set node_x [expr {$x_sw - $sign * 0.22}]

        # drain strap over every row
        for {set r 0} {$r < $rows} {incr r} {
            draw_via1 $drain_x [expr {$row0 + $r * $pitch}]
        }
        draw_wire metal2 0.3 $drain_x $row0 $drain_x [expr {$ring_top + 0.8}]
        draw_via2 $drain_x [expr {$ring_top + 0.8}]
        lappend rises [list $drain $drain_x [expr {$ring_top + 0.8}]]

        # gate from the top pad, its rise 2.8 um from the drain's
        set pad_y [expr {$row0 + 40 * $pitch + 0.53}]
        set gate_x [expr {$x_seg + $sign * 0.2}]
        set rise_x [expr {$x_seg + $sign * 2.2}]
        set jog_y [expr {$ring_top + 1.6}]
        draw_via1 $gate_x $pad_y
        draw_wire metal2 0.3 $gate_x $pad_y $gate_x $jog_y
        draw_wire metal2 0.3 $gate_x $jog_y $rise_x $jog_y
        draw_via2 $rise_x $jog_y
        lappend rises [list $gate $rise_x $jog_y]

        # ring to VDD at its top corner
        set corner_x [expr {$x_seg + $sign * $ring_edge}]
        draw_mcon $corner_x $ring_top
        draw_via1 $corner_x $ring_top
        draw_via2 $corner_x $ring_top
        lappend rises [list VDD $corner_x $ring_top]

        # dummy rows, source to drain
        set used {}
        foreach group $groups {
            lassign $group first count
            for {set r $first} {$r < $first + $count} {incr r} {
                lappend used $r
            }
        }
        for {set r 0} {$r < $rows} {incr r} {
            if {$r ni $used} {
                set y [expr {$row0 + $r * $pitch}]
                draw_via1 $source_x $y
                draw_wire metal2 0.3 $source_x $y $drain_x $y
            }
        }

        # switch groups
        set control_x [expr {$x_sw + $sign * 2.0}]
        foreach group $groups {
            lassign $group first count control node
            set name ${top}_sw$count
            set sw_box [nb_comp_cell $name pfet_01v8 \
                [list w 0.42 l 0.15 m $count poverlap 1 guard 0 topc 1 botc 1]]
            set y_group [expr {$row0 + ($first + ($count - 1) / 2.0) * $pitch}]
            nb_comp_place $top $name $sw_box $x_sw $y_group
            for {set r $first} {$r < $first + $count} {incr r} {
                set y [expr {$row0 + $r * $pitch}]
                draw_via1 $source_x $y
                draw_via1 $common_x $y
                set inner [expr {$node_x - $sign * 0.115}]
                draw_rect metal1 [expr {min($inner, $source_x)}] [expr {$y - 0.15}] \
                    [expr {max($inner, $source_x)}] [expr {$y + 0.15}]
            }
            # the inner gate pads alone are under the metal1 minimum area
            for {set r $first} {$r <= $first + $count} {incr r} {
                set y [expr {$row0 + ($r - 0.5) * $pitch}]
                draw_rect metal1 [expr {$x_sw - 0.25}] [expr {$y - 0.115}] \
                    [expr {$x_sw + 0.25}] [expr {$y + 0.115}]
            }
            set y1 [expr {$row0 + $first * $pitch}]
            set y2 [expr {$row0 + ($first + $count - 1) * $pitch}]
            draw_wire metal2 0.3 $source_x $y1 $source_x $y2

            # gate out of the top pad to its own rise
            set pad_y [expr {$y2 + 0.53}]
            draw_wire metal1 0.23 $x_sw $pad_y $control_x $pad_y
            draw_via1 $control_x $pad_y
            draw_via2 $control_x $pad_y
            lappend rises [list $control $control_x $pad_y]
            set control_x [expr {$control_x + $sign * 0.8}]
        }

        # thin switches in their own n-well with a VDD tap strip
        set tap_x [expr {$x_sw + $sign * 1.0}]
        set tap_top [expr {$row0 + 41 * $pitch}]
        draw_rect nsubdiff [expr {$tap_x - 0.25}] [expr {$row0 - 0.5}] \
            [expr {$tap_x + 0.25}] [expr {$tap_top + 0.25}]
        draw_rect nsubdiffcont [expr {$tap_x - 0.085}] [expr {$row0 - 0.4}] \
            [expr {$tap_x + 0.085}] [expr {$tap_top + 0.15}]
        draw_rect locali [expr {$tap_x - 0.085}] [expr {$row0 - 0.48}] \
            [expr {$tap_x + 0.085}] [expr {$tap_top + 0.23}]
        draw_mcon $tap_x $tap_top
        draw_via1 $tap_x $tap_top
        draw_via2 $tap_x $tap_top
        lappend rises [list VDD $tap_x $tap_top]
        draw_rect nwell [expr {min($tap_x, $x_sw) - 0.6}] [expr {$row0 - 1.2}] \
            [expr {max($tap_x, $x_sw) + 0.6}] [expr {$tap_top + 0.8}]

        # common strap
        draw_wire metal2 0.3 $common_x $row0 $common_x [expr {$ring_top + 0.8}]
        draw_via2 $common_x [expr {$ring_top + 0.8}]
        lappend rises [list common $common_x [expr {$ring_top + 0.8}]]
    }

    set ::nb_comp_trim_top $ring_top
    return $rises
}

# Stack the channels and rows from the trim array up. A channel entry is
# {name dir nets}; dir down puts the first net next to the row above it, up next to the row
# below it. An entry "a|b" puts two nets on one track, a on the left and b on the right.
proc nb_comp_channel_place {name dir nets y_low} {
    global nb_comp_tracks nb_comp_split nb_comp_order
    set count [llength $nets]
    set index 0
    foreach entry $nets {
        if {$dir eq "down"} {
            set y [expr {$y_low + ($count - 1 - $index) * $::nb_comp_pitch}]
        } else {
            set y [expr {$y_low + $index * $::nb_comp_pitch}]
        }
        foreach net [split $entry |] {
            if {$net ne "gap"} { set nb_comp_tracks($name,$net) $y }
        }
        if {[string match *|* $entry]} {
            lappend nb_comp_split($name) [split $entry |]
        }
        incr index
    }
    lappend nb_comp_order $name
    return [expr {$y_low + ($count - 1) * $::nb_comp_pitch}]
}

# nets of a row in first-use order, strips or gates, after the ones given
proc nb_comp_row_nets {given devices field ring_net} {
    set nets {}
    foreach entry $given { lappend nets {*}[split $entry |] }
    set out $given
    if {$field eq "strips" && $ring_net ni $nets} {
        lappend out $ring_net
        lappend nets $ring_net
    }
    foreach device $devices {
        set list [expr {$field eq "strips" ? [lindex $device 3] : [list [lindex $device 4]]}]
        foreach net $list {
            if {$net ni $nets} {
                lappend out $net
                lappend nets $net
            }
        }
    }
    return $out
}

# width of a row and of its first count devices
proc nb_comp_row_width {top devices {count -1}} {
    set width 0.0
    set index 0
    foreach entry $devices {
        if {$count >= 0 && $index >= $count} break
        lassign $entry name gen params
        set ring [nb_comp_cell ${top}_$name $gen [dict merge {topc 1 botc 0 nf 1} $params]]
        set width [expr {$width + ([lindex $ring 2] - [lindex $ring 0]) / 200.0 + [lindex $entry 5]}]
        incr index
    }
    return $width
}

# a PMOS row with its n-well, or an NMOS row
proc nb_comp_place_row {top devices left y gate_channel sd_channel ring_net well} {
    set box [nb_comp_row $top $devices $left $y bottom $gate_channel $sd_channel $ring_net]
    if {$well} {
        lassign $box x1 x2 y1 y2
        draw_rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    }
    return $box
}

# A vertical metal3 line is free at x when no other line that overlaps it in y is nearer than
# the wider of the two clearances.
proc nb_comp_free {x y1 y2 clearance} {
    foreach line $::nb_comp_lines {
        lassign $line other low high other_clearance
        if {$high < $y1 - 1.0 || $low > $y2 + 1.0} continue
        if {abs($other - $x) < max($clearance, $other_clearance)} { return 0 }
    }
    return 1
}

# metal3 line at x joining the net's tracks in the given channels
proc nb_comp_link {net x channels clearance {y_start ""}} {
    global nb_comp_tracks
    set ys {}
    if {$y_start ne ""} { lappend ys $y_start }
    foreach channel $channels {
        if {![info exists nb_comp_tracks($channel,$net)]} continue
        set track $nb_comp_tracks($channel,$net)
        nb_comp_touch $channel $net $x
        draw_via2 $x $track
        lappend ys $track
    }
    if {[llength $ys] < 2} return
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    draw_wire metal3 0.4 $x $low $x $high
    lappend ::nb_comp_lines [list $x $low $high $clearance]
}

proc draw_nb_comp {} {
    global nb_comp_requests nb_comp_tracks nb_comp_span nb_comp_split nb_comp_order
    global nb_comp_lines nb_comp_pair nb_comp_dummy nb_comp_half nb_comp_pitch
    array unset nb_comp_tracks
    array unset nb_comp_span
    array unset nb_comp_split
    set nb_comp_requests {}
    set nb_comp_order {}
    set nb_comp_lines {}
    set top nb_comp_parts
    load $top -silent
    set thin {w 0.42 l 0.15}
    set wide {w 0.84 l 0.15}

    # rows, entry: name gen params strip-nets gate gap
    # Input pair as ABBA over BAAB, every device one source-drain-source unit
    set pair_p {}
    set pair_n {}
    for {set k 0} {$k <= [dict get $nb_comp_pair nf]} {incr k} {
        lappend pair_p [expr {$k % 2 ? "drain_p" : "common"}]
        lappend pair_n [expr {$k % 2 ? "drain_n" : "common"}]
    }
    set dummy [list dummy pfet_g5v0d10v5 $nb_comp_dummy {VDD VDD} VDD 0]
    set inp [list inp pfet_g5v0d10v5 $nb_comp_pair $pair_p INP 0]
    set inn [list inn pfet_g5v0d10v5 $nb_comp_pair $pair_n INN 0]
    set q1 {}
    set q2 {}
    set index 0
    foreach device [list $dummy $inp $inn $inn $inp $dummy] {
        lappend q1 [lreplace $device 0 0 q1_[lindex $device 0]_$index]
        incr index
    }
    foreach device [list $dummy $inn $inp $inp $inn $dummy] {
        lappend q2 [lreplace $device 0 0 q2_[lindex $device 0]_$index]
        incr index
    }

    # latch halves mirrored about the axis, P side on the left
    set kp [list \
        [list dummy_kp1 pfet_01v8 $nb_comp_half {VDD VDD} VDD 0] \
        [list lp_p_a pfet_01v8 $nb_comp_half {drain_p latch_p} latch_n 0] \
        [list lp_p_b pfet_01v8 $nb_comp_half {latch_p drain_p} latch_n 0] \
        [list lp_n_b pfet_01v8 $nb_comp_half {drain_n latch_n} latch_p 0] \
        [list lp_n_a pfet_01v8 $nb_comp_half {latch_n drain_n} latch_p 0] \
        [list dummy_kp2 pfet_01v8 $nb_comp_half {VDD VDD} VDD 0]]
    set kn [list \
        [list rs1 nfet_01v8 $thin {VSS drain_p} reset 0] \
        [list rs3 nfet_01v8 $thin {VSS latch_p} reset 0] \
        [list dummy_kn1 nfet_01v8 $nb_comp_half {VSS VSS} VSS 0] \
        [list ln_p_a nfet_01v8 $nb_comp_half {VSS latch_p} latch_n 0] \
        [list ln_p_b nfet_01v8 $nb_comp_half {latch_p VSS} latch_n 0] \
        [list ln_n_b nfet_01v8 $nb_comp_half {VSS latch_n} latch_p 0] \
        [list ln_n_a nfet_01v8 $nb_comp_half {latch_n VSS} latch_p 0] \
        [list dummy_kn2 nfet_01v8 $nb_comp_half {VSS VSS} VSS 0] \
        [list rs4 nfet_01v8 $thin {latch_n VSS} reset 0] \
        [list rs2 nfet_01v8 $thin {drain_n VSS} reset 0]]

    # logic, the gates on the latch nodes mirrored about the axis
    set logic_p [list \
        [list calp pfet_01v8 $thin {VDD cal_bar} CAL 0] \
        [list trim4p pfet_01v8 $thin {VDD trim4_bar} TRIM4 0] \
        [list trim3p pfet_01v8 $thin {VDD trim3_bar} TRIM3 0] \
        [list trim2p pfet_01v8 $thin {VDD trim2_bar} TRIM2 0] \
        [list trim1p pfet_01v8 $thin {VDD trim1_bar} TRIM1 0] \
        [list trim0p pfet_01v8 $thin {VDD trim0_bar} TRIM0 0] \
        [list q_p2 pfet_01v8 $wide {CMP q1} cmp_b 0] \
        [list q_p3 pfet_01v8 $wide {q1 VDD} STROBE 0] \
        [list q_p1 pfet_01v8 $wide {q1 VDD} latch_p 0] \
        [list d_p1 pfet_01v8 $thin {VDD nor1} latch_p 0] \
        [list d_p2 pfet_01v8 $thin {nor1 undecided} latch_n 0] \
        [list qb_p1 pfet_01v8 $wide {VDD qb1} latch_n 0] \
        [list qb_p3 pfet_01v8 $wide {VDD qb1} STROBE 0] \
        [list qb_p2 pfet_01v8 $wide {qb1 cmp_b} CMP 0] \
        [list d_ip pfet_01v8 $thin {VDD decided} undecided 0] \
        [list stop pfet_01v8 {w 2 l 0.15} {common tail} decided 0] \
        [list tail pfet_01v8 {w 2 l 0.15} {tail VDD} reset 0] \
        [list sa_p pfet_01v8 $wide {strobe_b VDD} STROBE 0] \
        [list sb_p pfet_01v8 $wide {strobe_d VDD} strobe_b 0] \
        [list si_p pfet_01v8 $wide {reset VDD} strobe_d 0]]
    set logic_n [list \
        [list caln nfet_01v8 $thin {VSS cal_bar} CAL 0] \
        [list trim4n nfet_01v8 $thin {VSS trim4_bar} TRIM4 0] \
        [list trim3n nfet_01v8 $thin {VSS trim3_bar} TRIM3 0] \
        [list trim2n nfet_01v8 $thin {VSS trim2_bar} TRIM2 0] \
        [list trim1n nfet_01v8 $thin {VSS trim1_bar} TRIM1 0] \
        [list trim0n nfet_01v8 $thin {VSS trim0_bar} TRIM0 0] \
        [list q_n2 nfet_01v8 $thin {CMP VSS} cmp_b 0] \
        [list q_n4 nfet_01v8 {w 0.42 l 0.5} {VSS qn1} VDD 0] \
        [list q_n3 nfet_01v8 $thin {VSS qn1} STROBE 0] \
        [list q_n1 nfet_01v8 $thin {qn1 CMP} latch_p 0] \
        [list d_n1 nfet_01v8 $thin {VSS undecided} latch_p 0] \
        [list d_n2 nfet_01v8 $thin {undecided VSS} latch_n 0] \
        [list qb_n1 nfet_01v8 $thin {cmp_b qbn1} latch_n 0] \
        [list qb_n3 nfet_01v8 $thin {qbn1 VSS} STROBE 0] \
        [list qb_n4 nfet_01v8 {w 0.42 l 0.5} {qbn1 VSS} VDD 0] \
        [list qb_n2 nfet_01v8 $thin {VSS cmp_b} CMP 0] \
        [list d_in nfet_01v8 $thin {VSS decided} undecided 0] \
        [list sa_n nfet_01v8 $thin {VSS strobe_b} STROBE 0] \
        [list sb_n nfet_01v8 $thin {VSS strobe_d} strobe_b 0] \
        [list si_n nfet_01v8 $thin {VSS reset} strobe_d 0]]

    # The logic rows are placed so that the first gate on latch_n starts at the axis, which
    # keeps the two latch nets' shared tracks apart.
    foreach name {logic_p logic_n} {
        set ${name}_left [lsearch -index 4 [set $name] latch_n]
    }

    # trim array, its top at y = 0
    set seg_ring [nb_comp_cell ${top}_seg pfet_g5v0d10v5 \
        [dict merge $::nb_comp_unit {m 41 poverlap 1 guard 1 topc 1 botc 1}]]
    set array_height [expr {([lindex $seg_ring 3] - [lindex $seg_ring 1]) / 200.0}]
    set rises [nb_comp_trim $top 0.0 [expr {-$array_height}]]

    # Channels of the pair swap the order of the two sides from row to row, so every drain,
    # gate and latch node has one near and one far track and the same neighbours.
    set gap 0.6
    set y [expr {$::nb_comp_trim_top + 2.6}]
    set y [nb_comp_channel_place S2 down {drain_n common drain_p VDD} $y]
    set box [nb_comp_place_row $top $q2 [expr {-[nb_comp_row_width $top $q2] / 2.0}] \
        [expr {$y + $gap}] G2 S2 VDD 1]
    set y [nb_comp_channel_place G2 up {INN INP VDD} [expr {[lindex $box 3] + $gap}]]
    set y [nb_comp_channel_place S1 down {drain_p common drain_n VDD} [expr {$y + $gap}]]
    set box [nb_comp_place_row $top $q1 [expr {-[nb_comp_row_width $top $q1] / 2.0}] \
        [expr {$y + $gap}] G1 S1 VDD 1]
    set y [nb_comp_channel_place G1 up {INP INN VDD} [expr {[lindex $box 3] + $gap}]]
    set y [nb_comp_channel_place K3 down {VSS latch_p|latch_n drain_p|drain_n} [expr {$y + $gap}]]
    set box [nb_comp_place_row $top $kn [expr {-[nb_comp_row_width $top $kn] / 2.0}] \
        [expr {$y + $gap}] K2 K3 VSS 0]
    set y [nb_comp_channel_place K2 up {latch_p latch_n VSS reset} [expr {[lindex $box 3] + $gap}]]
    set y [nb_comp_channel_place K1 down {VDD drain_p|drain_n latch_p|latch_n} [expr {$y + $gap}]]
    set box [nb_comp_place_row $top $kp [expr {-[nb_comp_row_width $top $kp] / 2.0}] \
        [expr {$y + $gap}] K0 K1 VDD 1]
    set y [nb_comp_channel_place K0 up {latch_n latch_p VDD} [expr {[lindex $box 3] + $gap}]]

    set nets [nb_comp_row_nets {VSS} $logic_n strips VSS]
    set y [nb_comp_channel_place LC down $nets [expr {$y + $gap}]]
    set box [nb_comp_place_row $top $logic_n [expr {-[nb_comp_row_width $top $logic_n $logic_n_left]}] \
        [expr {$y + $gap}] LD LC VSS 0]
    set nets [nb_comp_row_nets {latch_p|latch_n} $logic_n gates VSS]
    set y [nb_comp_channel_place LD up $nets [expr {[lindex $box 3] + $gap}]]
    set nets [nb_comp_row_nets {VDD} $logic_p strips VDD]
    set y [nb_comp_channel_place LB down $nets [expr {$y + $gap}]]
    set box [nb_comp_place_row $top $logic_p [expr {-[nb_comp_row_width $top $logic_p $logic_p_left]}] \
        [expr {$y + $gap}] LA LB VDD 1]
    set nets [nb_comp_row_nets {latch_p|latch_n} $logic_p gates VDD]
    nb_comp_channel_place LA up $nets [expr {[lindex $box 3] + $gap}]

    # drops, rises and ties
    foreach request $nb_comp_requests {
        lassign $request kind x y channel net
        set track [nb_comp_track $channel $net]
        nb_comp_touch $channel $net $x
        switch $kind {
            drop {
                draw_rect metal1 [expr {$x - 0.115}] [expr {$track - 0.1}] [expr {$x + 0.115}] \
                    [expr {$y + 0.05}]
            }
            rise {
                draw_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] $track
            }
            tie {
                draw_mcon $x $y
                draw_rect metal1 [expr {$x - 0.115}] [expr {$track - 0.1}] [expr {$x + 0.115}] $y
            }
        }
        draw_via1 $x $track
        lappend vias($channel,$net) $x
    }

    # vias closer than a metal1 space on one track are joined
    foreach key [array names vias] {
        set y $nb_comp_tracks($key)
        set xs [lsort -real $vias($key)]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.8} {
                draw_rect metal1 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
                draw_rect metal2 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
            }
        }
    }

    # Rises out of the trim array. The supplies stop at their first track and join the
    # rest through their own links, so they stay out of the latch links' way.
    set sensitive {drain_p drain_n INP INN common}
    foreach rise $rises {
        lassign $rise net x y
        set channels {}
        foreach channel $nb_comp_order {
            if {[info exists nb_comp_tracks($channel,$net)]} {
                lappend channels $channel
                if {$net in {VDD VSS}} break
            }
        }
        set clearance [expr {$net in $sensitive ? $::nb_comp_clear_sensitive : $::nb_comp_clear}]
        nb_comp_link $net $x $channels $clearance $y
    }

    # latch links, mirrored
    nb_comp_link latch_p [expr {-$::nb_comp_latch_link}] $nb_comp_order $::nb_comp_clear_sensitive
    nb_comp_link latch_n $::nb_comp_latch_link $nb_comp_order $::nb_comp_clear_sensitive

    # every other net with tracks in more than one channel, on the nearest free line
    set rise_nets {latch_p latch_n}
    foreach rise $rises { lappend rise_nets [lindex $rise 0] }
    set nets {}
    foreach key [lsort [array names nb_comp_tracks]] {
        set net [lindex [split $key ,] 1]
        if {$net ni $nets} { lappend nets $net }
    }
    set nets [concat {VDD VSS} [lsearch -all -inline -not -regexp [lsort $nets] {^VDD$|^VSS$}]]
    foreach net $nets {
        if {$net in $rise_nets && $net ni {VDD VSS}} continue
        set channels {}
        set xs {}
        set ys {}
        foreach channel $nb_comp_order {
            if {[info exists nb_comp_tracks($channel,$net)]} {
                lappend channels $channel
                lappend ys $nb_comp_tracks($channel,$net)
                if {[info exists nb_comp_span($channel,$net)]} {
                    lappend xs {*}$nb_comp_span($channel,$net)
                }
            }
        }
        if {[llength $channels] < 2} continue
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set xs [lsort -real $xs]
        set slot [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.8)}]
        for {set k 0} {$k < 200} {incr k} {
            set try [expr {$slot + (($k % 2) ? -($k + 1) / 2 : $k / 2)}]
            set x [expr {$try * 0.8 + 0.4}]
            if {[nb_comp_free $x $low $high $::nb_comp_clear]} break
        }
        nb_comp_link $net $x $channels $::nb_comp_clear
    }

    # Both nets of a pair get one length, or mirrored spans where they share a track, and the
    # supplies in the core channels are drawn under the full span of the pairs as shields.
    set core {S2 G2 S1 G1 K3 K2 K1 K0}
    foreach channel $nb_comp_order {
        set shared {}
        if {[info exists nb_comp_split($channel)]} {
            foreach pair $nb_comp_split($channel) {
                lassign $pair left right
                lappend shared $left $right
                set near {}
                foreach x $nb_comp_span($channel,$left) { lappend near [expr {-$x}] }
                foreach x $nb_comp_span($channel,$right) { lappend near $x }
                set low [tcl::mathfunc::min {*}$near]
                set high [tcl::mathfunc::max {*}$near]
                lappend nb_comp_span($channel,$left) [expr {-$low}] [expr {-$high}]
                lappend nb_comp_span($channel,$right) $low $high
            }
        }
        set all {}
        foreach {first second} {drain_p drain_n latch_p latch_n INP INN} {
            if {![info exists nb_comp_span($channel,$first)]} continue
            if {$first in $shared} {
                lappend all {*}$nb_comp_span($channel,$first) {*}$nb_comp_span($channel,$second)
                continue
            }
            set xs [concat $nb_comp_span($channel,$first) $nb_comp_span($channel,$second)]
            set ends [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            lappend nb_comp_span($channel,$first) {*}$ends
            lappend nb_comp_span($channel,$second) {*}$ends
            lappend all {*}$ends
        }
        if {$channel in $core && $all ne ""} {
            set ends [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
            foreach net {VDD VSS} {
                if {[info exists nb_comp_span($channel,$net)]} {
                    lappend nb_comp_span($channel,$net) {*}$ends
                }
            }
        }
    }

    foreach key [array names nb_comp_span] {
        set xs [lsort -real $nb_comp_span($key)]
        set y $nb_comp_tracks($key)
        draw_wire metal2 0.3 [lindex $xs 0] $y [lindex $xs end] $y

        # close vias joined, or the track leaves notches between their pads
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.8} {
                draw_rect metal2 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
            }
        }
    }

    # one flat cell, then the ports
    select top cell
    flatten nb_comp
    load nb_comp
    set index 1
    foreach {name channel} {VDD LB VSS LC STROBE LA INP G1 INN G1 TRIM4 LD TRIM3 LD TRIM2 LD \
            TRIM1 LD TRIM0 LD CAL LD CMP LB} {
        nb_comp_port $name $index $channel
        incr index
    }
    select clear
    save nb_comp
}
