# nb_pump: cross-coupled negative charge pump, drawn with the kit's device generators

# One transistor from the kit generator with its channel centred at (x, y).
# The gate is contacted on one side only (gate = top or bottom), and the
# diffusion strips leave on the other side through the guard ring.
# With one gate contact the generator centres the bounding box, not the
# channel, so the cell is shifted by half the extra pad height.
# Strips are listed from the outer edge towards the centre line on either
# half (side -1 or 1), so that both halves use the same strip numbers.
proc nb_pump_device {top name gen params x y gate side} {
    set cell ${top}_$name
    load $cell -silent
    set contacts [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set params [dict merge [sky130::sky130_fd_pr__${gen}_defaults] $contacts {nf 1} $params]
    sky130::sky130_fd_pr__${gen}_draw $params
    set ring [property FIXED_BBOX]

    set geometry [draw_geometry $gen $params]
    dict with geometry {}
    set sign [expr {$gate eq "top" ? 1 : -1}]

    load $top
    set llx [expr {[lindex $ring 0] + round($x * 200)}]
    set lly [expr {[lindex $ring 1] + round(($y + $sign * $shift) * 200)}]
    box values $llx $lly $llx $lly
    getcell $cell
    select clear

    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x - $side * ($k - $nf / 2.0) * $pitch}]
    }
    set pad_y [expr {$y + $sign * ($w / 2.0 + $gate_gap)}]
    set ring_y [expr {$y + $sign * $shift - $sign * [lindex $ring 3] / 200.0}]

    set reach [expr {max($l / 2.0 - 0.02, 0.145)}]
    set left [expr {min([lindex $strips 0], [lindex $strips end])}]
    set right [expr {max([lindex $strips 0], [lindex $strips end])}]
    draw_rect metal1 [expr {$left + $pitch / 2.0 - $reach}] [expr {$pad_y - 0.115}] \
        [expr {$right - $pitch / 2.0 + $reach}] [expr {$pad_y + 0.115}]
    return [dict create strips $strips gate $pad_y ring $ring_y \
        edge [expr {$y - $sign * $w / 2.0}] sign $sign]
}

# Run diffusion strip k away from the gate to a channel line, with a via1 there
proc nb_pump_strip {device k channel} {
    set x [lindex [dict get $device strips] $k]
    set edge [expr {[dict get $device edge] + 0.05 * [dict get $device sign]}]
    if {$channel < $edge} {
        draw_rect metal1 [expr {$x - 0.115}] [expr {$channel - 0.1}] [expr {$x + 0.115}] $edge
    } else {
        draw_rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] [expr {$channel + 0.1}]
    }
    draw_via1 $x $channel
}

# Tie strip k to the guard ring, which carries the switched well, and carry
# it on to a via1 at link, where the ties of one well are joined in metal2.
# signoff wants every device on its net through metal, not through the well.
proc nb_pump_tie {device k link} {
    set x [lindex [dict get $device strips] $k]
    set ring [dict get $device ring]
    set edge [expr {[dict get $device edge] + 0.05 * [dict get $device sign]}]
    draw_rect metal1 [expr {$x - 0.115}] [expr {min($link - 0.1, $edge)}] \
        [expr {$x + 0.115}] [expr {max($link + 0.1, $edge)}]
    draw_mcon $x $ring
    draw_via1 $x $link
}

# Run the gate bar at x to a channel line, with a via1 there
proc nb_pump_gate {device x channel} {
    set pad [dict get $device gate]
    draw_rect metal1 [expr {$x - 0.15}] [expr {min($pad, $channel) - 0.1}] \
        [expr {$x + 0.15}] [expr {max($pad, $channel) + 0.1}]
    draw_via1 $x $channel
}

proc nb_pump_port {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# channel lines, shared by both halves
# The two top-plate lines are kept apart and 0.9 um from their neighbours,
# because every femtofarad on F costs output conductance, and F1 to F2 twice.
namespace eval nb_pump {
    variable line
    array set line {
        vss_top 17.9 f_top 19.1
        vss 10.0 f1 8.8 vneg 7.6 f2 6.4
        vneg_low -6.2 f_low -7.1
    }
}

# One half of the pump, mirrored about x = 0 (side -1 left, 1 right).
# own and other name the middle lines of this side's and the far side's top plate.
proc nb_pump_half {top side index own other} {
    upvar #0 nb_pump::line line
    set s $side

    # flying cap, bottom plate contact towards the centre line
    load ${top}_xcf$index -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 22 l 22}]
    set ring [property FIXED_BBOX]
    load $top
    set x [expr {-$s * 12.5}]
    box values [expr {[lindex $ring 0] + round($x * 200)}] [expr {[lindex $ring 1] + round(31.8 * 200)}] \
        [expr {[lindex $ring 0] + round($x * 200)}] [expr {[lindex $ring 1] + round(31.8 * 200)}]
    getcell ${top}_xcf$index
    if {$s > 0} {
        sideways
    }
    select clear

    # ground switch and its n-well switches
    set p [nb_pump_device $top xp$index pfet_g5v0d10v5 {w 5 l 0.5 nf 8} [expr {$s * 6.0}] 14.0 bottom $s]
    set va [nb_pump_device $top xv${index}a pfet_g5v0d10v5 {w 0.42 l 0.5} [expr {$s * 15.0}] 14.0 bottom $s]
    set vb [nb_pump_device $top xv${index}b pfet_g5v0d10v5 {w 0.42 l 0.5} [expr {$s * 11.8}] 14.0 bottom $s]
    set x1 [expr {min($s * 1.695, $s * 16.6)}]
    set x2 [expr {max($s * 1.695, $s * 16.6)}]
    draw_rect nwell $x1 10.0 $x2 17.6

    # output switch and its p-well switches
    set n [nb_pump_device $top xn$index nfet_g5v0d10v5 {w 5 l 0.5 nf 2} [expr {$s * 4.0}] 0 top $s]
    set wa [nb_pump_device $top xw${index}a nfet_g5v0d10v5 {w 0.42 l 0.5} [expr {$s * 10.2}] 0 top $s]
    set wb [nb_pump_device $top xw${index}b nfet_g5v0d10v5 {w 0.42 l 0.5} [expr {$s * 7.2}] 0 top $s]
    set x1 [expr {min($s * 1.0, $s * 12.0)}]
    set x2 [expr {max($s * 1.0, $s * 12.0)}]
    draw_rect pwell $x1 -3.79 $x2 3.79

    # ground switch: sources up to VSS, drains up to the top plate
    foreach k {0 2 4 6 8} {
        nb_pump_strip $p $k $line(vss_top)
    }
    foreach k {1 3 5 7} {
        nb_pump_strip $p $k $line(f_top)
    }
    nb_pump_gate $p [expr {$s * 6.0}] $line($other)

    # n-well switches, drains tied to the ring
    nb_pump_strip $va 1 $line(f_top)
    nb_pump_tie $va 0 15.6
    nb_pump_gate $va [expr {$s * 15.0}] $line(vss)
    nb_pump_strip $vb 1 $line(vss_top)
    nb_pump_tie $vb 0 15.6
    draw_wire metal2 0.3 [lindex [dict get $va strips] 0] 15.6 [lindex [dict get $vb strips] 0] 15.6
    nb_pump_gate $vb [expr {$s * 11.8}] $line($own)

    # output switch: sources down to VNEG, drain down to the top plate
    nb_pump_strip $n 0 $line(vneg_low)
    nb_pump_strip $n 2 $line(vneg_low)
    nb_pump_strip $n 1 $line(f_low)
    nb_pump_gate $n [expr {$s * 4.0}] $line($other)

    # p-well switches
    nb_pump_strip $wa 1 $line(f_low)
    nb_pump_tie $wa 0 -1.6
    nb_pump_gate $wa [expr {$s * 10.2}] $line(vneg)
    nb_pump_strip $wb 1 $line(vneg_low)
    nb_pump_tie $wb 0 -1.6
    draw_wire metal2 0.3 [lindex [dict get $wa strips] 0] -1.6 [lindex [dict get $wb strips] 0] -1.6
    nb_pump_gate $wb [expr {$s * 7.2}] $line($own)

    # local top plate lines and the riser to the cap
    set xf [expr {$s * 17.5}]
    draw_wire metal2 0.3 $xf $line(f_top) [expr {$s * 3.5}] $line(f_top)
    draw_wire metal2 0.3 $xf $line(f_low) [expr {$s * 3.9}] $line(f_low)
    foreach y [list $line(f_low) $line($own) $line(f_top)] {
        draw_via2 $xf $y
    }
    draw_wire metal3 0.4 $xf $line(f_low) $xf $line(f_top)
    draw_via3 $xf $line(f_top)
    draw_wire metal4 0.6 $xf $line(f_top) $xf 21.6

    return [dict create va $va wa $wa]
}

proc draw_nb_pump {} {
    upvar #0 nb_pump::line line
    set top nb_pump_parts
    load $top -silent

    set left [nb_pump_half $top -1 1 f1 f2]
    set right [nb_pump_half $top 1 2 f2 f1]

    # deep n-well at VDD, split into the two p-wells by an n-well strip
    box values -13.53um -5.32um 13.53um 5.32um
    sky130::mvdeep_nwell_draw
    draw_rect nwell -1.0 -5.32 1.0 5.32

    # shared lines
    draw_wire metal2 0.3 -12.2 $line(vss_top) 12.2 $line(vss_top)
    draw_wire metal2 0.3 -15.0 $line(vss) 15.0 $line(vss)
    draw_wire metal2 0.3 -17.5 $line(f1) 6.0 $line(f1)
    draw_wire metal2 0.3 -10.2 $line(vneg) 10.2 $line(vneg)
    draw_wire metal2 0.3 -6.0 $line(f2) 17.5 $line(f2)
    draw_wire metal2 0.3 -7.6 $line(vneg_low) 7.6 $line(vneg_low)

    # VSS and VNEG risers on the centre line
    draw_via2 0 $line(vss)
    draw_via2 0 $line(vss_top)
    draw_wire metal3 0.4 0 $line(vss) 0 $line(vss_top)
    draw_via2 0 $line(vneg_low)
    draw_via2 0 $line(vneg)
    draw_wire metal3 0.4 0 $line(vneg_low) 0 $line(vneg)

    # substrate tap to VSS between the two n-wells
    draw_rect mvpsubdiff -0.3 11.0 0.3 17.0
    draw_rect mvpsubdiffcont -0.085 11.2 0.085 16.8
    draw_rect locali -0.17 11.0 0.17 17.0
    draw_rect viali -0.085 11.2 0.085 16.8
    draw_rect metal1 -0.15 11.0 0.15 $line(vss_top)
    draw_via1 0 $line(vss_top)

    # deep n-well ring to VDD
    draw_mcon 0 -5.32
    draw_rect metal1 -0.5 -5.47 0.5 -5.17

    select top cell
    flatten nb_pump
    load nb_pump
    nb_pump_port VSS 1 metal2 -1.0 17.75 -0.5 18.05
    nb_pump_port B1 2 metal3 -1.8 25.0 -0.7 26.0
    nb_pump_port B2 3 metal3 0.7 25.0 1.8 26.0
    nb_pump_port VNEG 4 metal2 -1.0 -6.35 -0.5 -6.05
    nb_pump_port VDD 5 metal1 -0.45 -5.45 -0.2 -5.2
    foreach {name index device} [list W1 6 [dict get $left wa] W2 7 [dict get $right wa] \
        N1 8 [dict get $left va] N2 9 [dict get $right va]] {
        set x [lindex [dict get $device strips] 0]
        set y [expr {([dict get $device ring] + [dict get $device edge]) / 2.0}]
        nb_pump_port $name $index metal1 [expr {$x - 0.1}] [expr {$y - 0.05}] \
            [expr {$x + 0.1}] [expr {$y + 0.05}]
    }
    select clear
    save nb_pump
}
