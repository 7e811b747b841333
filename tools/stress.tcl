#!/usr/bin/env tclsh
# Stress figures of the top bench from the terminal-voltage file that its deck writes.
#
# Input: one file a run, each a header line (time, then one name a column), then rows of numbers
# in rising time.
# Each column is the largest voltage between two terminals of a device or group of devices.
# Prints vmax_v, the largest value that lasts 1 ns or more (a 1 ns sliding minimum over the
# piecewise-linear waveform), and vpeak_v, the raw peak, both over every file.

proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

proc read_table {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $header]
    if {$width < 2} {
        fail "no data columns in $path"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "line $number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                fail "line $number: not a number: $field"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "fewer than two samples in $path"
    }
    return [list $header $rows]
}

# value of column c at time t, linear between samples k and k+1
proc interpolate {times values k t} {
    set t0 [lindex $times $k]
    set t1 [lindex $times [expr {$k + 1}]]
    set v0 [lindex $values $k]
    set v1 [lindex $values [expr {$k + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Largest minimum over any window of the given width. The windows tried start or end at a
# sample, which finds the exact answer for flat tops and is close for sloped ones.
proc sliding_floor {times values width} {
    set n [llength $times]
    if {[lindex $times end] - [lindex $times 0] < $width} {
        return -Inf
    }
    set best -Inf

    # windows starting at sample i: samples i..k inside, interpolated end at t_i + width
    set deque {}
    set k 0
    for {set i 0} {$i < $n} {incr i} {
        set end [expr {[lindex $times $i] + $width}]
        if {$end > [lindex $times end]} {
            break
        }
        while {$k < $n && [lindex $times $k] <= $end} {
            set v [lindex $values $k]
            while {[llength $deque] && [lindex $values [lindex $deque end]] >= $v} {
                set deque [lrange $deque 0 end-1]
            }
            lappend deque $k
            incr k
        }
        while {[lindex $deque 0] < $i} {
            set deque [lrange $deque 1 end]
        }
        set low [lindex $values [lindex $deque 0]]
        if {$k < $n} {
            set edge [interpolate $times $values [expr {$k - 1}] $end]
            if {$edge < $low} {
                set low $edge
            }
        }
        if {$low > $best} {
            set best $low
        }
    }

    # windows ending at sample k: interpolated start at t_k - width, samples j..k inside
    set deque {}
    set j 0
    for {set k 0} {$k < $n} {incr k} {
        set start [expr {[lindex $times $k] - $width}]
        set v [lindex $values $k]
        while {[llength $deque] && [lindex $values [lindex $deque end]] >= $v} {
            set deque [lrange $deque 0 end-1]
        }
        lappend deque $k
        if {$start < [lindex $times 0]} {
            continue
        }
        while {[lindex $times $j] < $start} {
            incr j
        }
        while {[lindex $deque 0] < $j} {
            set deque [lrange $deque 1 end]
        }
        set low [lindex $values [lindex $deque 0]]
        if {$j > 0} {
            set edge [interpolate $times $values [expr {$j - 1}] $start]
            if {$edge < $low} {
                set low $edge
            }
        }
        if {$low > $best} {
            set best $low
        }
    }
    return $best
}

# vmax and vpeak of one file
proc file_stress {path} {
    lassign [read_table $path] header rows

    set times {}
    foreach row $rows {
        set t [lindex $row 0]
        if {[llength $times] && $t < [lindex $times end]} {
            fail "$path: time runs backwards at $t"
        }
        lappend times $t
    }

    # columns in falling order of their peaks, so that most need no window search
    set peaks {}
    for {set c 1} {$c < [llength $header]} {incr c} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $c]
        }
        set column($c) $values
        lappend peaks [list $c [tcl::mathfunc::max {*}$values]]
    }
    set peaks [lsort -real -decreasing -index 1 $peaks]

    set vpeak [lindex $peaks 0 1]
    set vmax -Inf
    foreach entry $peaks {
        lassign $entry c peak
        if {$peak <= $vmax} {
            break
        }
        set floor [sliding_floor $times $column($c) 1e-9]
        if {$floor > $vmax} {
            set vmax $floor
        }
    }
    if {$vmax == -Inf} {
        fail "$path: the run is shorter than 1 ns"
    }
    return [list $vmax $vpeak]
}

proc main {argv} {
    if {[llength $argv] < 1} {
        fail "usage: stress.tcl FILE ..."
    }
    set vmax -Inf
    set vpeak -Inf
    foreach path $argv {
        lassign [file_stress $path] file_vmax file_vpeak
        set vmax [expr {max($vmax, $file_vmax)}]
        set vpeak [expr {max($vpeak, $file_vpeak)}]
    }
    puts [format "vmax_v = %.4f" $vmax]
    puts [format "vpeak_v = %.4f" $vpeak]
}

main $argv
