# nb_ls: VNEG level shifter, drawn with the kit's device generators

# One transistor from the kit generator, placed with its centre at (x, y).
# Gates are contacted on top only, so every diffusion strip can run down
# through the guard ring to the wiring channel below.
# With one gate contact the generator centres the bounding box, not the
# channel, so the cell is placed shift um higher to put the channel at (x, y).
# Returns a dict of the strip x positions, the gate pad y and the ring y.
proc nb_ls_device {top name gen params x y} {
    set cell ${top}_$name
    load $cell -silent
    set params [dict merge [sky130::sky130_fd_pr__${gen}_defaults] \
        {topc 1 botc 0 nf 1} $params]
    sky130::sky130_fd_pr__${gen}_draw $params
    # getcell lines up the fixed bounding box, which is the guard ring's centre line
    set ring [property FIXED_BBOX]

    set geometry [draw_geometry $gen $params]
    dict with geometry {}

    load $top
    set llx [expr {[lindex $ring 0] + round($x * 200)}]
    set lly [expr {[lindex $ring 1] + round(($y + $shift) * 200)}]
    box values $llx $lly $llx $lly
    getcell $cell
    select clear

    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set pad_y [expr {$y + $w / 2.0 + $gate_gap}]
    set ring_y [expr {$y + $shift + [lindex $ring 1] / 200.0}]

    # join the finger pads into one gate bar
    set reach [expr {max($l / 2.0 - 0.02, 0.145)}]
    draw_rect metal1 [expr {[lindex $strips 0] + $pitch / 2.0 - $reach}] [expr {$pad_y - 0.115}] \
        [expr {[lindex $strips end] - $pitch / 2.0 + $reach}] [expr {$pad_y + 0.115}]
    return [dict create strips $strips gate $pad_y ring $ring_y bottom [expr {$y - $w / 2.0}]]
}

# Run diffusion strip k of a device down to a channel line, with a via1 there.
# A source strip also gets an mcon where it crosses the guard ring.
proc nb_ls_drop {device k channel {tie 0}} {
    set x [lindex [dict get $device strips] $k]
    draw_rect metal1 [expr {$x - 0.115}] [expr {$channel - 0.1}] [expr {$x + 0.115}] \
        [expr {[dict get $device bottom] + 0.05}]
    draw_via1 $x $channel
    if {$tie} {
        draw_mcon $x [dict get $device ring]
    }
}

# Run the gate bar up to a channel line at x, with a via1 there
proc nb_ls_rise {device x channel} {
    draw_rect metal1 [expr {$x - 0.15}] [expr {[dict get $device gate] - 0.1}] \
        [expr {$x + 0.15}] $channel
    draw_via1 $x $channel
}

proc nb_ls_port {name index x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal2
    port make $index
}

proc draw_nb_ls {} {
    set top nb_ls_parts
    load $top -silent

    # thin-oxide input inverter, outside the deep n-well
    set ni [nb_ls_device $top xni nfet_01v8 {w 0.42 l 0.15} -9.81 10]
    set pi [nb_ls_device $top xpi pfet_01v8 {w 0.84 l 0.15} -7.3 10]

    # pull-ups and latch in the deep n-well
    set p1 [nb_ls_device $top xp1 pfet_g5v0d10v5 {w 4 l 0.5 nf 2} 3.14 9.6]
    set p2 [nb_ls_device $top xp2 pfet_g5v0d10v5 {w 4 l 0.5 nf 2} 10.02 9.6]
    set n1 [nb_ls_device $top xn1 nfet_g5v0d10v5 {w 0.42 l 4} 3.14 0]
    set n2 [nb_ls_device $top xn2 nfet_g5v0d10v5 {w 0.42 l 4} 10.02 0]

    # output inverter, the PMOS in its own n-well at VON
    set no [nb_ls_device $top xno nfet_g5v0d10v5 {w 5 l 0.5 nf 2} 15.545 0]
    set po [nb_ls_device $top xpo pfet_g5v0d10v5 {w 5 l 0.5 nf 4} 27.2 0]

    # deep n-well with its VDD ring, and one p-well over the latch and output NMOS
    draw_rect pwell -0.2 -3.79 17.33 3.79
    draw_rect nwell -0.6 6.115 17.9 13.7
    box values -1.53um -5.32um 18.86um 14.615um
    sky130::mvdeep_nwell_draw

    # channel lines
    set vdd_y 4.4
    set x_y 5.1
    set y_y 5.8
    set in_y 12.8
    set inb_y 13.5
    set vneg_y -4.5
    set xlow_y -5.2
    set ylow_y -5.9
    set out_y -6.6
    set local_y 8.0
    set vss_y 7.3

    # input inverter
    nb_ls_drop $ni 0 $vss_y 1
    nb_ls_drop $ni 1 $local_y
    nb_ls_drop $pi 0 $vdd_y 1
    nb_ls_drop $pi 1 $local_y
    nb_ls_rise $ni -9.81 $in_y
    nb_ls_rise $pi -7.3 $in_y
    draw_wire metal2 0.3 -11.0 $vss_y -10.03 $vss_y
    draw_wire metal2 0.3 -9.59 $local_y -6.5 $local_y
    draw_via2 -6.5 $local_y
    draw_wire metal3 0.3 -6.5 $local_y -6.5 $inb_y
    draw_via2 -6.5 $inb_y

    # pull-ups
    foreach p [list $p1 $p2] {
        nb_ls_drop $p 0 $vdd_y 1
        nb_ls_drop $p 2 $vdd_y 1
    }
    nb_ls_drop $p1 1 $x_y
    nb_ls_drop $p2 1 $y_y
    nb_ls_rise $p1 3.14 $in_y
    nb_ls_rise $p2 10.02 $inb_y

    # latch
    nb_ls_drop $n1 0 $vneg_y 1
    nb_ls_drop $n1 1 $xlow_y
    nb_ls_drop $n2 0 $vneg_y 1
    nb_ls_drop $n2 1 $ylow_y
    nb_ls_rise $n1 1.3 $y_y
    nb_ls_rise $n2 8.32 $x_y

    # output inverter
    nb_ls_drop $no 0 $vneg_y 1
    nb_ls_drop $no 1 $out_y
    nb_ls_drop $no 2 $vneg_y 1
    nb_ls_rise $no 15.545 $x_y
    foreach k {0 2 4} {
        nb_ls_drop $po $k $vneg_y [expr {$k != 2}]
    }
    foreach k {1 3} {
        nb_ls_drop $po $k $out_y
    }
    nb_ls_rise $po 27.2 $x_y

    # deep n-well ring to VDD
    draw_mcon -1.56 $vdd_y
    draw_via1 -1.56 $vdd_y

    # straps
    draw_wire metal2 0.3 -7.52 $vdd_y 10.81 $vdd_y
    draw_wire metal2 0.3 3.14 $x_y 27.2 $x_y
    draw_wire metal2 0.3 1.3 $y_y 12.9 $y_y
    draw_wire metal2 0.3 -9.81 $in_y 3.14 $in_y
    draw_wire metal2 0.3 -6.5 $inb_y 10.02 $inb_y
    draw_wire metal2 0.3 0.995 $vneg_y 16.335 $vneg_y
    draw_wire metal2 0.3 5.285 $xlow_y 6.58 $xlow_y
    draw_wire metal2 0.3 12.165 $ylow_y 12.9 $ylow_y
    draw_wire metal2 0.3 15.545 $out_y 27.99 $out_y
    draw_wire metal2 0.3 25.62 $vneg_y 28.78 $vneg_y

    # latch nodes between the channels
    draw_via2 6.58 $xlow_y
    draw_via2 6.58 $x_y
    draw_wire metal3 0.3 6.58 $xlow_y 6.58 $x_y
    draw_via2 12.9 $ylow_y
    draw_via2 12.9 $y_y
    draw_wire metal3 0.3 12.9 $ylow_y 12.9 $y_y

    # one flat cell, then the ports
    select top cell
    flatten nb_ls
    load nb_ls
    nb_ls_port VDD 1 -7.0 4.25 -6.0 4.55
    nb_ls_port VSS 2 -11.0 7.15 -10.5 7.45
    nb_ls_port VNEG 3 1.5 -4.65 2.5 -4.35
    nb_ls_port VON 4 26.0 -4.65 27.0 -4.35
    nb_ls_port IN 5 -5.0 12.65 -4.0 12.95
    nb_ls_port OUT 6 20.0 -6.75 21.0 -6.45
    select clear
    save nb_ls
}
