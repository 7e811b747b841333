# nb_comp: StrongARM comparator with segment trim, drawn with the kit's device generators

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

# Track y of a net in a channel, given on first use
proc nb_comp_track {channel net} {
    global nb_comp_tracks nb_comp_channel
    if {![info exists nb_comp_tracks($channel,$net)]} {
        lassign $nb_comp_channel($channel) base step count
        set nb_comp_tracks($channel,$net) [expr {$base + $step * $count}]
        set nb_comp_channel($channel) [list $base $step [expr {$count + 1}]]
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
    set pitch 1.06
    set rows 41
    set seg_cell ${top}_seg
    set seg_ring [nb_comp_cell $seg_cell pfet_g5v0d10v5 \
        {w 0.42 l 0.85 m 41 poverlap 1 guard 1 topc 1 botc 1}]
    set seg_half [expr {([lindex $seg_ring 3] - [lindex $seg_ring 1]) / 400.0}]
    set y_mid [expr {$y_bottom + $seg_half}]
    set row0 [expr {$y_mid - 20 * $pitch}]
    set ring_top [expr {$y_mid + $seg_half}]
    set ring_edge [expr {[lindex $seg_ring 2] / 200.0}]

    # side: sign, segment column x, switch column x, groups {first count gate node}
    set sides [list \
        [list -1 [expr {$x_center - 1.7}] [expr {$x_center - 6.2}] \
            {{1 16 trim4_bar seg4_p} {18 8 trim3_bar seg3_p} {27 4 trim2_bar seg2_p}
             {32 2 trim1_bar seg1_p} {35 1 trim0_bar seg0_p} {37 2 VDD seg_spare}} \
            drain_p INP] \
        [list 1 [expr {$x_center + 1.7}] [expr {$x_center + 6.2}] \
            {{1 16 TRIM4 seg4_n} {18 8 TRIM3 seg3_n} {27 4 TRIM2 seg2_n}
             {32 2 TRIM1 seg1_n} {35 1 TRIM0 seg0_n} {37 1 VSS seg_center} {39 1 cal_bar seg_cal}} \
            drain_n INN]]

    set rises {}
    foreach side $sides {
        lassign $side sign x_seg x_sw groups drain gate
        nb_comp_place $top $seg_cell $seg_ring $x_seg $y_mid
        set source_x [expr {$x_seg + $sign * 0.57}]
        set drain_x [expr {$x_seg - $sign * 0.57}]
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

    return $rises
}

proc draw_nb_comp {} {
    global nb_comp_requests nb_comp_tracks nb_comp_channel nb_comp_span
    array unset nb_comp_channel
    set nb_comp_requests {}
    array unset nb_comp_tracks
    array unset nb_comp_span
    set top nb_comp_parts
    load $top -silent

    # logic and input rows
    # entry: name gen params strip-nets gate gap
    set thin {w 0.42 l 0.15}
    set pmos [list \
        [list dummy_t1 pfet_g5v0d10v5 {w 4 l 0.5} {VDD VDD} VDD 0] \
        [list inp_a pfet_g5v0d10v5 {w 4 l 0.5 nf 3} {common drain_p common drain_p} INP 0] \
        [list inn_a pfet_g5v0d10v5 {w 4 l 0.5 nf 3} {common drain_n common drain_n} INN 0] \
        [list inn_b pfet_g5v0d10v5 {w 4 l 0.5 nf 3} {drain_n common drain_n common} INN 0] \
        [list inp_b pfet_g5v0d10v5 {w 4 l 0.5 nf 3} {drain_p common drain_p common} INP 0] \
        [list dummy_t2 pfet_g5v0d10v5 {w 4 l 0.5} {VDD VDD} VDD 0] \
        [list dummy_p1 pfet_01v8 $thin {VDD VDD} VDD 3.5] \
        [list lp_p_a pfet_01v8 $thin {drain_p latch_p} latch_n 0] \
        [list lp_n_a pfet_01v8 $thin {drain_n latch_n} latch_p 0] \
        [list lp_n_b pfet_01v8 $thin {latch_n drain_n} latch_p 0] \
        [list lp_p_b pfet_01v8 $thin {latch_p drain_p} latch_n 0] \
        [list dummy_p2 pfet_01v8 $thin {VDD VDD} VDD 0] \
        [list d_p1 pfet_01v8 $thin {VDD nor1} latch_p 0] \
        [list d_p2 pfet_01v8 $thin {nor1 undecided} latch_n 0] \
        [list q_p1 pfet_01v8 {w 0.84 l 0.15} {VDD q1} latch_p 0] \
        [list qb_p1 pfet_01v8 {w 0.84 l 0.15} {qb1 VDD} latch_n 0] \
        [list q_p2 pfet_01v8 {w 0.84 l 0.15} {q1 CMP} cmp_b 0] \
        [list qb_p2 pfet_01v8 {w 0.84 l 0.15} {cmp_b qb1} CMP 0] \
        [list d_ip pfet_01v8 $thin {VDD decided} undecided 0] \
        [list stop pfet_01v8 {w 2 l 0.15} {common tail} decided 0] \
        [list tail pfet_01v8 {w 2 l 0.15} {tail VDD} reset 0] \
        [list si_p pfet_01v8 {w 0.84 l 0.15} {reset VDD} STROBE 0] \
        [list trim0p pfet_01v8 $thin {VDD trim0_bar} TRIM0 0] \
        [list trim1p pfet_01v8 $thin {VDD trim1_bar} TRIM1 0] \
        [list trim2p pfet_01v8 $thin {VDD trim2_bar} TRIM2 0] \
        [list trim3p pfet_01v8 $thin {VDD trim3_bar} TRIM3 0] \
        [list trim4p pfet_01v8 $thin {VDD trim4_bar} TRIM4 0] \
        [list calp pfet_01v8 $thin {VDD cal_bar} CAL 0]]
    set nmos [list \
        [list rs1 nfet_01v8 $thin {VSS drain_p} reset 0] \
        [list rs2 nfet_01v8 $thin {drain_n VSS} reset 0] \
        [list dummy_n1 nfet_01v8 $thin {VSS VSS} VSS 0] \
        [list ln_p_a nfet_01v8 $thin {VSS latch_p} latch_n 0] \
        [list ln_n_a nfet_01v8 $thin {VSS latch_n} latch_p 0] \
        [list ln_n_b nfet_01v8 $thin {latch_n VSS} latch_p 0] \
        [list ln_p_b nfet_01v8 $thin {latch_p VSS} latch_n 0] \
        [list dummy_n2 nfet_01v8 $thin {VSS VSS} VSS 0] \
        [list rs3 nfet_01v8 $thin {VSS latch_p} reset 0] \
        [list rs4 nfet_01v8 $thin {latch_n VSS} reset 0] \
        [list d_n1 nfet_01v8 $thin {VSS undecided} latch_p 0] \
        [list d_n2 nfet_01v8 $thin {undecided VSS} latch_n 0] \
        [list q_n1 nfet_01v8 $thin {VSS CMP} latch_p 0] \
        [list qb_n1 nfet_01v8 $thin {cmp_b VSS} latch_n 0] \
        [list q_n2 nfet_01v8 $thin {CMP VSS} cmp_b 0] \
        [list qb_n2 nfet_01v8 $thin {VSS cmp_b} CMP 0] \
        [list d_in nfet_01v8 $thin {VSS decided} undecided 0] \
        [list si_n nfet_01v8 $thin {VSS reset} STROBE 0] \
        [list trim0n nfet_01v8 $thin {VSS trim0_bar} TRIM0 0] \
        [list trim1n nfet_01v8 $thin {VSS trim1_bar} TRIM1 0] \
        [list trim2n nfet_01v8 $thin {VSS trim2_bar} TRIM2 0] \
        [list trim3n nfet_01v8 $thin {VSS trim3_bar} TRIM3 0] \
        [list trim4n nfet_01v8 $thin {VSS trim4_bar} TRIM4 0] \
        [list caln nfet_01v8 $thin {VSS cal_bar} CAL 0]]

    # Track order: both nets of a differential pair run the same length between two static
    # nets, so that they see the same wiring capacitance. An empty track (gap) between
    # them keeps their mutual capacitance, which regeneration sees twice, small.
    set blocks(A) {VDD INP INN TRIM0 latch_p gap latch_n TRIM1}
    set blocks(B) {VDD drain_p gap drain_n trim0_bar latch_p gap latch_n trim1_bar common trim2_bar}
    set blocks(D) {VSS latch_p gap latch_n TRIM0}
    set blocks(C) {VSS drain_p gap drain_n trim0_bar latch_p gap latch_n trim1_bar}

    # Channel B takes the PMOS drains and sources, channel D below it the NMOS gates.
    # Kept apart, a drop from above and a rise from below can never meet on metal1.
    set pitch 0.6
    set b_nets $blocks(B)
    foreach entry $pmos {
        foreach net [lindex $entry 3] {
            if {$net ni $b_nets} { lappend b_nets $net }
        }
    }
    set d_nets $blocks(D)
    foreach entry $nmos {
        set net [lindex $entry 4]
        if {$net ni $d_nets} { lappend d_nets $net }
    }
    set b_top -1.0
    set d_top [expr {$b_top - $pitch * [llength $b_nets] - 1.0}]
    set d_bottom [expr {$d_top - $pitch * ([llength $d_nets] - 1)}]
    set nb_comp_channel(B) [list $b_top -$pitch 0]
    set nb_comp_channel(D) [list $d_bottom $pitch 0]
    foreach net $b_nets { nb_comp_track B $net }
    foreach net $d_nets { nb_comp_track D $net }
    array unset nb_comp_tracks *,gap

    set x0 27.0
    set p_box [nb_comp_row $top $pmos $x0 0 bottom A B VDD]
    set p_boxes $::nb_comp_boxes
    # the latch NMOS sit under the latch PMOS
    set thin_ring [nb_comp_cell ${top}_rs1 nfet_01v8 {w 0.42 l 0.15 topc 1 botc 0 nf 1}]
    set thin_width [expr {([lindex $thin_ring 2] - [lindex $thin_ring 0]) / 200.0}]
    set n_x0 [expr {$::nb_comp_center(lp_p_a) - 3.5 * $thin_width}]
    set n_box [nb_comp_row $top $nmos $n_x0 [expr {$d_bottom - 1.0}] top D C VSS]
    set nb_comp_channel(A) [list [expr {[lindex $p_box 3] + 1.0}] $pitch 0]
    set nb_comp_channel(C) [list [expr {[lindex $n_box 2] - 1.0}] -$pitch 0]
    foreach channel {A C} {
        foreach net $blocks($channel) { nb_comp_track $channel $net }
    }
    array unset nb_comp_tracks *,gap

    # one n-well for each run of thin or thick PMOS, since an HV well takes no thin device
    set run {}
    foreach box [concat $p_boxes {{-1 0 0 0 0}}] {
        if {$run ne "" && [lindex $box 0] != [lindex $run 0]} {
            lassign $run kind x1 x2 y1 y2
            draw_rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
            set run {}
        }
        if {$run eq ""} {
            set run $box
        } else {
            lassign $run kind x1 x2 y1 y2
            lassign $box kind b1 b2 b3 b4
            set run [list $kind [expr {min($x1, $b1)}] [expr {max($x2, $b2)}] \
                [expr {min($y1, $b3)}] [expr {max($y2, $b4)}]]
        }
    }

    # drops and rises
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

    # trim array under the input pair, rising through the channels
    set c_count [lindex $nb_comp_channel(C) 2]
    set c_low [expr {[lindex $nb_comp_channel(C) 0] - $pitch * ($c_count + 3)}]
    set array_height 47.0
    set array_x [expr {($::nb_comp_center(inn_a) + $::nb_comp_center(inn_b)) / 2.0}]
    set rises [nb_comp_trim $top $array_x [expr {$c_low - $array_height}]]
    set rise_nets {}
    foreach rise $rises {
        lassign $rise net x y
        lappend rise_nets $net
        set top_y $y
        foreach channel {C D B A} {
            if {[info exists nb_comp_tracks($channel,$net)]} {
                set track $nb_comp_tracks($channel,$net)
                nb_comp_touch $channel $net $x
                draw_via2 $x $track
                set top_y [expr {max($top_y, $track)}]
            }
        }
        draw_wire metal3 0.3 $x $y $x $top_y
    }

    # links between channels for the other nets, each on a free slot near its connections
    # Links are kept 3.2 um apart and 6.4 um from the latch links, since reset's link next
    # to a latch link gave most of the offset of an earlier version (0.7 fF of difference
    # moved the trip point by 6 mV).
    set taken {}
    foreach rise $rises {
        lappend taken [expr {round([lindex $rise 1] / 0.8 - 0.5)}]
    }
    set nets {}
    foreach key [array names nb_comp_tracks] {
        set net [lindex [split $key ,] 1]
        if {$net ni $nets} { lappend nets $net }
    }
    # the latch links side by side, other links kept clear of them
    set xs [lsort -real [concat $nb_comp_span(B,latch_p) $nb_comp_span(B,latch_n)]]
    set slot [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.8)}]
    for {set k 0} {$k < 200} {incr k} {
        set try [expr {$slot + (($k % 2) ? -($k + 1) / 2 : $k / 2)}]
        set free 1
        foreach slot_taken $taken {
            if {$slot_taken > $try - 8 && $slot_taken < $try + 10} { set free 0 }
        }
        if {$free} break
    }
    set taken_pair [list $try [expr {$try + 2}]]
    set latch_slots $taken_pair
    lappend taken $try [expr {$try + 1}] [expr {$try + 2}]

    set others [lsort [lsearch -all -inline -not -regexp $nets {^latch_[pn]$}]]
    foreach net [concat {latch_p latch_n} $others] {
        if {$net in $rise_nets} continue
        set used {}
        set xs {}
        foreach channel {A B D C} {
            if {[info exists nb_comp_tracks($channel,$net)]} {
                lappend used $channel
                lappend xs {*}$nb_comp_span($channel,$net)
            }
        }
        if {[llength $used] < 2} continue
        set xs [lsort -real $xs]
        set slot [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.8)}]
        if {$net in {latch_p latch_n}} {
            set try [lindex $taken_pair 0]
            set taken_pair [lrange $taken_pair 1 end]
        } else {
            for {set k 0} {$k < 200} {incr k} {
                set try [expr {$slot + (($k % 2) ? -($k + 1) / 2 : $k / 2)}]
                set free 1
                foreach slot_taken $taken {
                    if {abs($slot_taken - $try) < 4} { set free 0 }
                }
                foreach slot_taken $latch_slots {
                    if {abs($slot_taken - $try) < 8} { set free 0 }
                }
                if {$free} break
            }
            lappend taken $try
        }
        set link_x [expr {$try * 0.8 + 0.4}]
        set ys {}
        foreach channel $used {
            set track $nb_comp_tracks($channel,$net)
            nb_comp_touch $channel $net $link_x
            draw_via2 $link_x $track
            lappend ys $track
        }
        draw_wire metal3 0.3 $link_x [tcl::mathfunc::min {*}$ys] $link_x [tcl::mathfunc::max {*}$ys]
    }

    # tracks, both nets of a pair at one length and the static nets between them longer
    foreach channel {A B D C} {
        foreach {first second} {drain_p drain_n latch_p latch_n INP INN} {
            if {![info exists nb_comp_span($channel,$first)]} continue
            set xs [concat $nb_comp_span($channel,$first) $nb_comp_span($channel,$second)]
            set ends [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            lappend nb_comp_span($channel,$first) {*}$ends
            lappend nb_comp_span($channel,$second) {*}$ends
        }
        set all {}
        foreach net $blocks($channel) {
            if {[string match {*_[pn]} $net] || $net in {INP INN}} {
                lappend all {*}$nb_comp_span($channel,$net)
            }
        }
        set ends [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
        foreach net $blocks($channel) {
            if {$net in {common gap}} continue
            if {[string match {*_[pn]} $net] || $net in {INP INN}} continue
            lappend nb_comp_span($channel,$net) {*}$ends
        }
    }
    foreach key [array names nb_comp_span] {
        lassign [split $key ,] channel net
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
    foreach {name channel} {VDD B VSS C STROBE D INP A INN A TRIM4 D TRIM3 D TRIM2 D TRIM1 D \
            TRIM0 D CAL D CMP B} {
        nb_comp_port $name $index $channel
        incr index
    }
    select clear
    save nb_comp
}
