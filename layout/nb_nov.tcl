# nb_nov: strobe, toggle flop and plate drivers, drawn with the kit's device generators

# vertical metal1 of the given width between two heights
proc nb_nov_drop {x width y1 y2} {
    set half [expr {$width / 2.0}]
    draw_rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Device table: name, generator, w, l, drain, gate, source.
# Each plate PMOS (w = 6, nf = 2 in the schematic) is drawn as two 3 um
# devices, because the generator puts one gate contact of a two-finger
# device on the diffusion side whatever topc and botc say.
set nb_nov_devices {
    xi0n  nfet_01v8 0.42 0.15 ckb    CLK     VSS
    xi0p  pfet_01v8 0.42 0.15 ckb    CLK     VDD
    xi1n  nfet_01v8 0.42 0.15 ck     ckb     VSS
    xi1p  pfet_01v8 0.42 0.15 ck     ckb     VDD
    xd1sp pfet_01v8 0.42 1.5  d1sp   VSS     VDD
    xd1p  pfet_01v8 0.42 0.15 ckdb   rd      d1sp
    xd1n  nfet_01v8 0.42 0.15 ckdb   rd      d1sn
    xd1sn nfet_01v8 0.42 8    d1sn   VDD     VSS
    xd2p  pfet_01v8 0.42 0.15 ckd    ckdb    VDD
    xd2n  nfet_01v8 0.42 0.15 ckd    ckdb    VSS
    xx1p  pfet_01v8 0.84 0.15 xa     ck      VDD
    xx2p  pfet_01v8 0.84 0.15 xa     ckdb    VDD
    xx3p  pfet_01v8 0.84 0.15 strb   ckb     xa
    xx4p  pfet_01v8 0.84 0.15 strb   ckd     xa
    xx1n  nfet_01v8 0.42 0.15 strb   ck      xb
    xx2n  nfet_01v8 0.42 0.15 xb     ckdb    VSS
    xx3n  nfet_01v8 0.42 0.15 strb   ckb     xc
    xx4n  nfet_01v8 0.42 0.15 xc     ckd     VSS
    xs1p  pfet_01v8 2    0.15 STROBE strb    VDD
    xs1n  nfet_01v8 1    0.15 STROBE strb    VSS
    xu1sp pfet_01v8 0.42 1.5  u1sp   VSS     VDD
    xu1p  pfet_01v8 0.42 0.15 ckub   rt      u1sp
    xu1n  nfet_01v8 0.42 0.15 ckub   rt      u1sn
    xu1sn nfet_01v8 0.42 8    u1sn   VDD     VSS
    xu2p  pfet_01v8 0.42 0.15 cku    ckub    VDD
    xu2n  nfet_01v8 0.42 0.15 cku    ckub    VSS
    xw1p  pfet_01v8 0.84 0.15 wa     ck      VDD
    xw2p  pfet_01v8 0.84 0.15 wa     ckub    VDD
    xw3p  pfet_01v8 0.84 0.15 fcb    ckb     wa
    xw4p  pfet_01v8 0.84 0.15 fcb    cku     wa
    xw1n  nfet_01v8 0.42 0.15 fcb    ck      wb
    xw2n  nfet_01v8 0.42 0.15 wb     ckub    VSS
    xw3n  nfet_01v8 0.42 0.15 fcb    ckb     wc
    xw4n  nfet_01v8 0.42 0.15 wc     cku     VSS
    xs2p  pfet_01v8 0.84 0.15 fc     fcb     VDD
    xs2n  nfet_01v8 0.84 0.15 fc     fcb     VSS
    xt1p  pfet_01v8 0.84 0.15 tn     CMP     VDD
    xt2p  pfet_01v8 0.84 0.15 tn     PUMP_EN VDD
    xt3p  pfet_01v8 0.84 0.15 tn     EN      VDD
    xt1n  nfet_01v8 1.26 0.15 tn     CMP     ta
    xt2n  nfet_01v8 1.26 0.15 ta     PUMP_EN tb
    xt3n  nfet_01v8 1.26 0.15 tb     EN      VSS
    xt4p  pfet_01v8 1.26 0.15 t      tn      VDD
    xt4n  nfet_01v8 0.84 0.15 t      tn      VSS
    xe1p  pfet_01v8 0.42 0.15 enb    EN      VDD
    xe1n  nfet_01v8 0.42 0.15 enb    EN      VSS
    xe2p  pfet_01v8 0.42 0.15 pe     EN      VDD
    xe3p  pfet_01v8 0.42 0.15 pe     PUMP_EN VDD
    xe2n  nfet_01v8 0.84 0.15 pe     EN      e2x
    xe3n  nfet_01v8 0.84 0.15 e2x    PUMP_EN VSS
    xm1n  nfet_01v8 0.42 0.15 d      tn      q
    xm1p  pfet_01v8 0.42 0.15 d      t       q
    xm2n  nfet_01v8 0.42 0.15 d      t       qb
    xm2p  pfet_01v8 0.42 0.15 d      tn      qb
    xl1n  nfet_01v8 0.42 0.15 m      fc      d
    xl1p  pfet_01v8 0.42 0.15 m      fcb     d
    xl2p  pfet_01v8 0.42 0.15 mb     m       VDD
    xl2q  pfet_01v8 0.42 0.15 mb     EN      VDD
    xl2n  nfet_01v8 0.84 0.15 mb     EN      l2x
    xl2o  nfet_01v8 0.84 0.15 l2x    m       VSS
    xl3p  pfet_01v8 0.42 0.15 mf     mb      VDD
    xl3n  nfet_01v8 0.42 0.15 mf     mb      VSS
    xl4n  nfet_01v8 0.42 0.15 m      fcb     mf
    xl4p  pfet_01v8 0.42 0.15 m      fc      mf
    xl5n  nfet_01v8 0.42 0.15 qb     fcb     mb
    xl5p  pfet_01v8 0.42 0.15 qb     fc      mb
    xl6p  pfet_01v8 0.84 0.15 l6x    enb     VDD
    xl6q  pfet_01v8 0.84 0.15 q      qb      l6x
    xl6n  nfet_01v8 0.42 0.15 q      qb      VSS
    xl6o  nfet_01v8 0.42 0.15 q      enb     VSS
    xl7p  pfet_01v8 0.42 0.15 qf     q       VDD
    xl7n  nfet_01v8 0.42 0.15 qf     q       VSS
    xl8n  nfet_01v8 0.42 0.15 qb     fc      qf
    xl8p  pfet_01v8 0.42 0.15 qb     fcb     qf
    xa1p  pfet_01v8 0.84 0.15 p1g    q       VDD
    xa2p  pfet_01v8 0.84 0.15 p1g    n1i     VDD
    xa1n  nfet_01v8 0.84 0.15 p1g    n1i     a1x
    xa2n  nfet_01v8 0.84 0.15 a1x    q       VSS
    xa3p  pfet_01v8 0.84 0.15 a1y    q       VDD
    xa4p  pfet_01v8 0.84 0.15 n1g    p1i     a1y
    xa3n  nfet_01v8 0.42 0.15 n1g    q       VSS
    xa4n  nfet_01v8 0.42 0.15 n1g    p1i     VSS
    xa5p  pfet_01v8 0.42 0.15 n1i    n1g     VDD
    xa5n  nfet_01v8 0.42 0.15 n1i    n1g     VSS
    xa6p  pfet_01v8 0.42 0.15 p1i    p1g     VDD
    xa6n  nfet_01v8 0.42 0.15 p1i    p1g     VSS
    xa7p  pfet_01v8 3    0.15 B1     p1g     VDD
    xa7q  pfet_01v8 3    0.15 B1     p1g     VDD
    xa7n  nfet_01v8 2    0.15 B1     n1g     VSS
    xk1p  pfet_01v8 0.84 0.15 k1x    pe      VDD
    xk2p  pfet_01v8 0.84 0.15 q2     q       k1x
    xk1n  nfet_01v8 0.42 0.15 q2     q       VSS
    xk2n  nfet_01v8 0.42 0.15 q2     pe      VSS
    xb1p  pfet_01v8 0.84 0.15 p2g    q2      VDD
    xb2p  pfet_01v8 0.84 0.15 p2g    n2i     VDD
    xb1n  nfet_01v8 0.84 0.15 p2g    n2i     b1x
    xb2n  nfet_01v8 0.84 0.15 b1x    q2      VSS
    xb3p  pfet_01v8 0.84 0.15 b1y    q2      VDD
    xb4p  pfet_01v8 0.84 0.15 n2g    p2i     b1y
    xb3n  nfet_01v8 0.42 0.15 n2g    q2      VSS
    xb4n  nfet_01v8 0.42 0.15 n2g    p2i     VSS
    xb5p  pfet_01v8 0.42 0.15 n2i    n2g     VDD
    xb5n  nfet_01v8 0.42 0.15 n2i    n2g     VSS
    xb6p  pfet_01v8 0.42 0.15 p2i    p2g     VDD
    xb6n  nfet_01v8 0.42 0.15 p2i    p2g     VSS
    xb7p  pfet_01v8 3    0.15 B2     p2g     VDD
    xb7q  pfet_01v8 3    0.15 B2     p2g     VDD
    xb7n  nfet_01v8 2    0.15 B2     n2g     VSS
    xg1p  pfet_01v8 0.42 0.15 gb     BOOST   VDD
    xg2p  pfet_01v8 0.42 0.15 gb     EN      VDD
    xg1n  nfet_01v8 0.84 0.15 gb     BOOST   g1x
    xg2n  nfet_01v8 0.84 0.15 g1x    EN      VSS
    xg3p  pfet_01v8 0.42 0.15 g      gb      VDD
    xg3n  nfet_01v8 0.42 0.15 g      gb      VSS
    xh1n  nfet_01v8 0.42 0.15 x3     g       q
    xh1p  pfet_01v8 0.42 0.15 x3     gb      q
    xh2p  pfet_01v8 0.42 0.15 y4     x3      VDD
    xh3p  pfet_01v8 0.42 0.15 y4     EN      VDD
    xh2n  nfet_01v8 0.84 0.15 y4     x3      h1x
    xh3n  nfet_01v8 0.84 0.15 h1x    EN      VSS
    xh4p  pfet_01v8 0.42 0.15 y3     y4      VDD
    xh4n  nfet_01v8 0.42 0.15 y3     y4      VSS
    xh5n  nfet_01v8 0.42 0.15 x3     gb      y3
    xh5p  pfet_01v8 0.42 0.15 x3     g       y3
    xc1p  pfet_01v8 0.84 0.15 p3g    y3      VDD
    xc2p  pfet_01v8 0.84 0.15 p3g    n3i     VDD
    xc1n  nfet_01v8 0.84 0.15 p3g    n3i     c3x
    xc2n  nfet_01v8 0.84 0.15 c3x    y3      VSS
    xc3p  pfet_01v8 0.84 0.15 c3y    y3      VDD
    xc4p  pfet_01v8 0.84 0.15 n3g    p3i     c3y
    xc3n  nfet_01v8 0.42 0.15 n3g    y3      VSS
    xc4n  nfet_01v8 0.42 0.15 n3g    p3i     VSS
    xc5p  pfet_01v8 0.42 0.15 n3i    n3g     VDD
    xc5n  nfet_01v8 0.42 0.15 n3i    n3g     VSS
    xc6p  pfet_01v8 0.42 0.15 p3i    p3g     VDD
    xc6n  nfet_01v8 0.42 0.15 p3i    p3g     VSS
    xc7p  pfet_01v8 3    0.15 B3     p3g     VDD
    xc7q  pfet_01v8 3    0.15 B3     p3g     VDD
    xc7n  nfet_01v8 2    0.15 B3     n3g     VSS
    xj1p  pfet_01v8 0.84 0.15 j1x    pe      VDD
    xj2p  pfet_01v8 0.84 0.15 y4n    x3      j1x
    xj1n  nfet_01v8 0.42 0.15 y4n    x3      VSS
    xj2n  nfet_01v8 0.42 0.15 y4n    pe      VSS
    xf1p  pfet_01v8 0.84 0.15 p4g    y4n     VDD
    xf2p  pfet_01v8 0.84 0.15 p4g    n4i     VDD
    xf1n  nfet_01v8 0.84 0.15 p4g    n4i     f1x
    xf2n  nfet_01v8 0.84 0.15 f1x    y4n     VSS
    xf3p  pfet_01v8 0.84 0.15 f1y    y4n     VDD
    xf4p  pfet_01v8 0.84 0.15 n4g    p4i     f1y
    xf3n  nfet_01v8 0.42 0.15 n4g    y4n     VSS
    xf4n  nfet_01v8 0.42 0.15 n4g    p4i     VSS
    xf5p  pfet_01v8 0.42 0.15 n4i    n4g     VDD
    xf5n  nfet_01v8 0.42 0.15 n4i    n4g     VSS
    xf6p  pfet_01v8 0.42 0.15 p4i    p4g     VDD
    xf6n  nfet_01v8 0.42 0.15 p4i    p4g     VSS
    xf7p  pfet_01v8 3    0.15 B4     p4g     VDD
    xf7q  pfet_01v8 3    0.15 B4     p4g     VDD
    xf7n  nfet_01v8 2    0.15 B4     n4g     VSS
}

# Rows of columns, bottom to top. A column holds an NMOS below and a PMOS
# above; both share one gate wire, so a column pairs only devices with the
# same gate net ("-" leaves a place empty).
# The starved receiver's output ckdb charges on a few uA, so every fF of wire
# there widens the strobe: the receiver, xd2 and the AOI input it drives sit
# side by side.
set nb_nov_strips {
    {{xd1n xd1p} {xd2n xd2p} {xx2n xx2p} {- xd1sp} {xd1sn -} {xu1n xu1p} {xu2n xu2p}
     {xw2n xw2p} {- xu1sp} {xu1sn -} {xx4n xx4p}
     {xx1n xx1p} {xx3n xx3p} {xi1n xi1p} {xi0n xi0p} {xs2n xs2p} {xs1n xs1p}
     {xt1n xt1p} {xt2n xt2p} {xt3n xt3p} {xt4n xt4p} {xe1n xe1p} {xe2n xe2p} {xe3n xe3p}}
    {{xm1n xm2p} {xm2n xm1p} {xl1n xl4p} {xl4n xl1p} {xl2o xl2p} {xl2n xl2q}
     {xl3n xl3p} {xl5n xl8p} {xl8n xl5p} {xl6o xl6p} {xl6n xl6q} {xl7n xl7p}
     {xg1n xg1p} {xg2n xg2p} {xg3n xg3p} {xh1n xh5p} {xh5n xh1p} {xh2n xh2p}
     {xh3n xh3p} {xh4n xh4p} {xw4n xw4p} {xw1n xw1p} {xw3n xw3p}}
    {{xa2n xa1p} {xa1n xa2p} {xa3n xa3p} {xa4n xa4p} {xa5n xa5p} {xa6n xa6p}
     {- xa7p} {- xa7q} {xa7n -} {xk1n xk2p} {xk2n xk1p} {xb2n xb1p} {xb1n xb2p} {xb3n xb3p} {xb4n xb4p}
     {xb5n xb5p} {xb6n xb6p} {- xb7p} {- xb7q} {xb7n -}}
    {{xc2n xc1p} {xc1n xc2p} {xc3n xc3p} {xc4n xc4p} {xc5n xc5p} {xc6n xc6p}
     {- xc7p} {- xc7q} {xc7n -} {xj1n xj2p} {xj2n xj1p} {xf2n xf1p} {xf1n xf2p} {xf3n xf3p} {xf4n xf4p}
     {xf5n xf5p} {xf6n xf6p} {- xf7p} {- xf7q} {xf7n -}}
}

# One generator cell per device, NMOS with the gate contact on top and PMOS
# with it below, so that diffusion leaves every row away from the gate channel.
# The generator centres the bounding box rather than the channel when only one
# side is contacted, hence the shift.
proc nb_nov_make {name gen w l} {
    set sign [expr {[string match n* $gen] ? 1 : -1}]
    set contacts [expr {$sign > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    load nb_nov_$name -silent
    sky130::sky130_fd_pr__${gen}_draw [dict merge [sky130::sky130_fd_pr__${gen}_defaults] \
        $contacts [list w $w l $l nf 1]]
    set ring [property FIXED_BBOX]
    set gap [expr {$sign > 0 ? 0.275 : 0.32}]
    return [dict create ring $ring sign $sign w $w l $l gap $gap \
        shift [expr {($gap + 0.035) / 2.0}] pitch [expr {$l + 0.29}] \
        half_w [expr {[lindex $ring 2] / 200.0}] half_h [expr {[lindex $ring 3] / 200.0}]]
}

# x of the drain and source strips of a device centred at x
proc nb_nov_strip_x {info x} {
    set half [expr {[dict get $info pitch] / 2.0}]
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

# Place a device with its ring line (bottom for NMOS, top for PMOS) at edge,
# draw the gate bar, and return the channel centre.
proc nb_nov_place {top name info x edge} {
    set sign [dict get $info sign]
    set y [expr {$edge + $sign * ([dict get $info half_h] - [dict get $info shift])}]
    set ring [dict get $info ring]
    load $top
    set llx [expr {[lindex $ring 0] + round($x * 200)}]
    set lly [expr {[lindex $ring 1] + round(($y + $sign * [dict get $info shift]) * 200)}]
    box values $llx $lly $llx $lly
    getcell nb_nov_$name
    select clear

    set pad [expr {$y + $sign * ([dict get $info w] / 2.0 + [dict get $info gap])}]
    set reach [expr {max([dict get $info l] / 2.0 - 0.02, 0.145)}]
    draw_rect metal1 [expr {$x - $reach}] [expr {$pad - 0.115}] [expr {$x + $reach}] [expr {$pad + 0.115}]
    return $y
}

# Pack the nets of one channel into tracks, left edge first.
# spans is a list of {net lo hi}; returns a dict net -> track index.
proc nb_nov_pack {spans} {
    set ends {}
    set out [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net lo hi
        set track -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.3 < $lo} {
                set track $k
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $hi
        } else {
            lset ends $track $hi
        }
        dict set out $net $track
    }
    return [list $out [llength $ends]]
}

proc draw_nb_nov {} {
    global nb_nov_devices nb_nov_strips
    set top nb_nov_parts
    set track_pitch 0.7
    set column_gap 0.7
    set slot_pitch 0.8

    # generator cells
    foreach {name gen w l drain gate source} $nb_nov_devices {
        set info($name) [nb_nov_make $name $gen $w $l]
        set nets($name) [list $drain $gate $source]
    }
    load nb_nov_xr1 -silent
    sky130::sky130_fd_pr__res_high_po_0p35_draw \
        [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 52 nx 10}]
    set ring [property FIXED_BBOX]
    set res_height [expr {([lindex $ring 3] - [lindex $ring 1]) / 200.0}]
    set start [expr {([lindex $ring 2] - [lindex $ring 0]) / 200.0 + 1.5}]
    load $top -silent

    # columns and the pins they bring to each channel
    # Strip s has channel 3s below its NMOS, 3s + 1 for the gates and 3s + 2 above its PMOS.
    set pins [dict create]
    set xmax 0.0
    set s 0
    foreach strip $nb_nov_strips {
        set x $start
        foreach column $strip {
            set half 0.0
            foreach name $column {
                if {$name ne "-"} {
                    set half [expr {max($half, [dict get $info($name) half_w])}]
                }
            }
            if {$x > $start} {
                set x [expr {$x + $column_gap}]
            }
            set x [expr {$x + $half}]
            set gates {}
            foreach name $column row {0 2} {
                if {$name eq "-"} {
                    continue
                }
                set place($name) [list $s $x]
                lassign $nets($name) drain gate source
                lappend gates $gate
                foreach sx [nb_nov_strip_x $info($name) $x] net [lreplace $nets($name) 1 1] {
                    dict lappend pins [expr {3 * $s + $row}] [list $net $sx]
                }
            }
            if {[llength [lsort -unique $gates]] != 1} {
                error "column $column has two gate nets"
            }
            if {[lindex $gates 0] ne "rd"} {
                dict lappend pins [expr {3 * $s + 1}] [list [lindex $gates 0] $x]
            } else {
                set receiver_x $x
            }
            set x [expr {$x + $half}]
        }
        set xmax [expr {max($xmax, $x)}]
        incr s
    }
    set channels [expr {3 * $s}]

    # delay line pins, below the resistor at the left of the strips
    for {set k 0} {$k < 10} {incr k} {
        lappend segment [expr {0.74 + 0.83 * $k}]
    }
    set res_tie [expr {([lindex $segment 3] + [lindex $segment 4]) / 2.0}]
    dict lappend pins 0 [list ck [lindex $segment 0]] [list VSS $res_tie]
    dict lappend pins 1 [list rt [expr {[lindex $segment 4] + 0.05}]]

    # every pin x of a net, per channel
    set net_x [dict create]
    dict for {channel list} $pins {
        foreach pin $list {
            lassign $pin net x
            dict lappend net_x $net $x
            dict lappend chan_x $channel,$net $x
            dict lappend net_channels $net $channel
        }
    }

    # metal3 columns for nets in more than one channel, longest first
    set slots [expr {int(($xmax - $start - 0.5) / $slot_pitch)}]
    set order {}
    dict for {net list} $net_channels {
        set list [lsort -integer -unique $list]
        dict set net_channels $net $list
        if {[llength $list] > 1} {
            lappend order [list $net [expr {[lindex $list end] - [lindex $list 0]}]]
        }
    }
    foreach item [lsort -integer -decreasing -index 1 $order] {
        set net [lindex $item 0]
        set first [lindex [dict get $net_channels $net] 0]
        set last [lindex [dict get $net_channels $net] end]
        set xs [dict get $net_x $net]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set home [expr {min(max(round(($centre - $start) / $slot_pitch), 0), $slots - 1)}]
        set found -1
        for {set step 0} {$step < 2 * $slots && $found < 0} {incr step} {
            set k [expr {$home + ($step % 2 ? -1 : 1) * (($step + 1) / 2)}]
            if {$k < 0 || $k >= $slots} {
                continue
            }
            set free 1
            if {[info exists slot($k)]} {
                foreach span $slot($k) {
                    if {!($last < [lindex $span 0] || $first > [lindex $span 1])} {
                        set free 0
                    }
                }
            }
            if {$free} {
                set found $k
            }
        }
        if {$found < 0} {
            error "no metal3 column left for $net"
        }
        lappend slot($found) [list $first $last]
        set column_x($net) [expr {$start + $slot_pitch * $found}]
    }

    # tracks of each channel
    for {set channel 0} {$channel < $channels} {incr channel} {
        set spans {}
        foreach key [dict keys $chan_x $channel,*] {
            set net [lindex [split $key ,] 1]
            set xs [dict get $chan_x $key]
            if {[info exists column_x($net)]} {
                lappend xs $column_x($net)
            }
            set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set hi [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $lo + 1.0)}]
            lappend spans [list $net $lo $hi]
        }
        lassign [nb_nov_pack $spans] track($channel) count($channel)
    }

    # heights of rows and tracks, bottom up
    set cursor 0.0
    for {set s 0} {$s < $channels / 3} {incr s} {
        set n_half 0.0
        set p_half 0.0
        foreach name [array names place] {
            if {[lindex $place($name) 0] != $s} {
                continue
            }
            if {[dict get $info($name) sign] > 0} {
                set n_half [expr {max($n_half, [dict get $info($name) half_h])}]
            } else {
                set p_half [expr {max($p_half, [dict get $info($name) half_h])}]
            }
        }
        set below [expr {3 * $s}]
        set bottom($s) [expr {$cursor + ($count($below) - 1) * $track_pitch + 0.9}]
        set n_top($s) [expr {$bottom($s) + 2 * $n_half}]
        set p_bottom($s) [expr {$n_top($s) + 1.8 + ($count([expr {$below + 1}]) - 1) * $track_pitch}]
        set top_line($s) [expr {$p_bottom($s) + 2 * $p_half}]
        set cursor [expr {$top_line($s) + 2.1 + ($count([expr {$below + 2}]) - 1) * $track_pitch}]
        dict for {net k} $track($below) {
            set track_y($below,$net) [expr {$bottom($s) - 0.9 - $k * $track_pitch}]
        }
        dict for {net k} $track([expr {$below + 1}]) {
            set track_y([expr {$below + 1}],$net) [expr {$n_top($s) + 0.9 + $k * $track_pitch}]
        }
        dict for {net k} $track([expr {$below + 2}]) {
            set track_y([expr {$below + 2}],$net) [expr {$top_line($s) + 0.9 + $k * $track_pitch}]
        }
    }

    # devices, their strips and gates
    # The receiver input rd stays off the channels: one metal1 bend from the last segment
    # to the receiver's gate, to keep wiring capacitance off the slow node.
    set receiver_y [expr {($n_top(0) + $p_bottom(0)) / 2.0}]
    foreach name [lsort [array names place]] {
        lassign $place($name) s x
        set device $info($name)
        set sign [dict get $device sign]
        set edge [expr {$sign > 0 ? $bottom($s) : $top_line($s)}]
        set y [nb_nov_place $top $name $device $x $edge]
        set channel [expr {3 * $s + ($sign > 0 ? 0 : 2)}]
        set supply [expr {$sign > 0 ? "VSS" : "VDD"}]
        set tip [expr {$y - $sign * ([dict get $device w] / 2.0 - 0.05)}]
        foreach sx [nb_nov_strip_x $device $x] net [lreplace $nets($name) 1 1] {
            set ty $track_y($channel,$net)
            nb_nov_drop $sx 0.23 $tip [expr {$ty - $sign * 0.1}]
            draw_via1 $sx $ty
            if {$net eq $supply} {
                draw_mcon $sx $edge
            }
        }
        set pad [expr {$y + $sign * ([dict get $device w] / 2.0 + [dict get $device gap])}]
        if {[lindex $nets($name) 1] eq "rd"} {
            nb_nov_drop $x 0.3 [expr {$pad - $sign * 0.1}] $receiver_y
            continue
        }
        set ty $track_y([expr {3 * $s + 1}],[lindex $nets($name) 1])
        nb_nov_drop $x 0.3 [expr {$pad - $sign * 0.1}] [expr {$ty + $sign * 0.1}]
        draw_via1 $x $ty
    }

    # body rails and wells
    for {set s 0} {$s < $channels / 3} {incr s} {
        foreach sign {1 -1} {
            set lo 1e9
            set hi -1e9
            foreach name [array names place] {
                lassign $place($name) strip x
                if {$strip == $s && [dict get $info($name) sign] == $sign} {
                    set lo [expr {min($lo, $x - [dict get $info($name) half_w])}]
                    set hi [expr {max($hi, $x + [dict get $info($name) half_w])}]
                }
            }
            if {$sign > 0} {
                draw_rect locali $lo [expr {$bottom($s) - 0.085}] $hi [expr {$bottom($s) + 0.085}]
                draw_rect pwell [expr {$lo - 0.265}] [expr {$bottom($s) - 0.265}] \
                    [expr {$hi + 0.265}] [expr {$n_top($s) + 0.265}]
            } else {
                draw_rect locali $lo [expr {$top_line($s) - 0.085}] $hi [expr {$top_line($s) + 0.085}]
                draw_rect nwell [expr {$lo - 0.265}] [expr {$p_bottom($s) - 0.265}] \
                    [expr {$hi + 0.265}] [expr {$top_line($s) + 0.265}]
            }
        }
    }

    # delay line, 10 segments of 52 um in series, tapped after the fourth
    # Few long segments keep the head and jumper capacitance off the line.
    load $top
    set llx 0
    set lly [expr {round($bottom(0) * 200)}]
    box values $llx $lly $llx $lly
    getcell nb_nov_xr1
    select clear
    set res_top [expr {$bottom(0) + $res_height}]
    for {set k 0} {$k < 9} {incr k} {
        set left [expr {[lindex $segment $k] - 0.125}]
        set right [expr {[lindex $segment [expr {$k + 1}]] + 0.125}]
        if {$k % 2 == 0} {
            draw_rect metal1 $left [expr {$res_top - 2.2}] $right [expr {$res_top - 1.1}]
        } else {
            draw_rect metal1 $left [expr {$bottom(0) + 1.1}] $right [expr {$bottom(0) + 2.2}]
        }
    }
    set x [lindex $segment 0]
    nb_nov_drop $x 0.25 [expr {$bottom(0) + 1.0}] [expr {$track_y(0,ck) - 0.1}]
    draw_via1 $x $track_y(0,ck)

    # The tap rises straight into the gate channel, clear of the ring tie, to keep wire
    # off the middle of the line: a load there delays both the tap and the far end.
    set x [expr {[lindex $segment 4] + 0.05}]
    nb_nov_drop $x 0.23 [expr {$bottom(0) + 1.0}] [expr {$track_y(1,rt) + 0.1}]
    draw_via1 $x $track_y(1,rt)
    set x [lindex $segment end]
    nb_nov_drop $x 0.25 [expr {$bottom(0) + 1.0}] [expr {$receiver_y + 0.15}]
    draw_rect metal1 [expr {$x - 0.125}] [expr {$receiver_y - 0.15}] $receiver_x [expr {$receiver_y + 0.15}]
    draw_mcon $res_tie $bottom(0)
    nb_nov_drop $res_tie 0.23 $bottom(0) [expr {$track_y(0,VSS) - 0.1}]
    draw_via1 $res_tie $track_y(0,VSS)

    # tracks in metal2, columns in metal3
    foreach key [array names track_y] {
        lassign [split $key ,] channel net
        set ty $track_y($key)
        set xs [dict get $chan_x $key]
        if {[info exists column_x($net)]} {
            lappend xs $column_x($net)
            draw_via2 $column_x($net) $ty
            lappend column_y($net) $ty
        }
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [expr {max([tcl::mathfunc::max {*}$xs], $lo + 0.75)}]
        # as wide as the via pads, to avoid notches between close pads
        draw_rect metal2 $lo [expr {$ty - 0.2}] $hi [expr {$ty + 0.2}]
        if {![info exists tag($net)]} {
            set spot [expr {$hi - 0.3}]
            set xs [lsort -real $xs]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a >= 0.8} {
                    set spot [expr {($a + $b) / 2.0 - 0.1}]
                    break
                }
            }
            set tag($net) [list $spot $ty]
        }
    }
    foreach net [array names column_y] {
        set x $column_x($net)
        draw_rect metal3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$column_y($net)] \
            [expr {$x + 0.15}] [tcl::mathfunc::max {*}$column_y($net)]
    }

    # one flat cell, then the labels
    select top cell
    flatten nb_nov
    load nb_nov
    set ports {VDD VSS CLK CMP PUMP_EN EN BOOST STROBE B1 B2 B3 B4}
    foreach net [lsort [array names tag]] {
        lassign $tag($net) x y
        box values ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
        label $net c metal2
        set index [lsearch $ports $net]
        if {$index >= 0} {
            port make [expr {$index + 1}]
        }
    }
    select clear
    save nb_nov
}
