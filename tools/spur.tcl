#!/usr/bin/env tclsh
# Largest pump spur at the antenna port, from the model's rail and the switch's coupling.
#
# usage: spur.tcl RAIL COUPLING
# RAIL: "# interval_s T" and then one rail sample a line, evenly spaced by T seconds.
# COUPLING: rows of frequency (Hz) and abs(V(ANT)/V(VNEG)) into 50 ohm, rising in frequency; a
# header line of names may lead.
# Prints spur_dbm, the largest line of the rail's amplitude spectrum times the coupling, as power
# into 50 ohm, and spur_hz, where it sits.

namespace eval spur {}

proc spur::fail {message} {
    return -code error "spur: $message"
}

proc spur::number {text where} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        spur::fail "$where: not a number: $text"
    }
    return [expr {double($text)}]
}

proc spur::read_lines {path} {
    if {[catch {open $path r} channel]} {
        spur::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return [split [string trim $text] "\n"]
}

# {interval samples}; the samples are the largest power of two from the end of the file
proc spur::read_rail {path} {
    set interval ""
    set samples {}
    set number 0
    foreach line [spur::read_lines $path] {
        incr number
        set line [string trim $line]
        if {[regexp {^#\s*interval_s\s+(\S+)\s*$} $line -> value]} {
            set interval [spur::number $value "$path line $number"]
            continue
        }
        if {[string match "#*" $line]} {
            continue
        }
        lappend samples [spur::number $line "$path line $number"]
    }
    if {$interval eq "" || $interval <= 0} {
        spur::fail "$path has no positive '# interval_s' line"
    }
    set count 1
    while {2 * $count <= [llength $samples]} {
        set count [expr {2 * $count}]
    }
    if {$count < 64} {
        spur::fail "$path has [llength $samples] samples, fewer than 64"
    }
    return [list $interval [lrange $samples end-[expr {$count - 1}] end]]
}

# {frequencies magnitudes}
proc spur::read_coupling {path} {
    set frequencies {}
    set magnitudes {}
    set number 0
    foreach line [spur::read_lines $path] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$number == 1 && ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 2} {
            spur::fail "$path line $number has [llength $fields] fields, expected 2"
        }
        lassign $fields frequency magnitude
        set frequency [spur::number $frequency "$path line $number"]
        set magnitude [spur::number $magnitude "$path line $number"]
        if {$frequency <= 0 || $magnitude <= 0} {
            spur::fail "$path line $number: frequency and magnitude must be positive"
        }
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            spur::fail "$path line $number: frequencies must rise"
        }
        lappend frequencies $frequency
        lappend magnitudes $magnitude
    }
    if {[llength $frequencies] < 2} {
        spur::fail "$path has fewer than two points"
    }
    return [list $frequencies $magnitudes]
}

# coupling at one frequency, straight between points on log-log axes
proc spur::coupling_at {coupling frequency} {
    lassign $coupling frequencies magnitudes
    set low 0
    set high [expr {[llength $frequencies] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $frequencies $middle] <= $frequency} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f0 [lindex $frequencies $low]
    set f1 [lindex $frequencies $high]
    set m0 [lindex $magnitudes $low]
    set m1 [lindex $magnitudes $high]
    set fraction [expr {log($frequency / $f0) / log($f1 / $f0)}]
    return [expr {exp(log($m0) + $fraction * (log($m1) - log($m0)))}]
}

# in-place radix-2 FFT of the lists named by re and im
proc spur::fft {reName imName} {
    upvar 1 $reName re $imName im
    set n [llength $re]
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} {
            set j [expr {$j - $k}]
            set k [expr {$k >> 1}]
        }
        set j [expr {$j + $k}]
    }
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [expr {cos($step * $m)}]
            set wi [expr {sin($step * $m)}]
            for {set a $m} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
}

# peak amplitude of each line, flat-top window so that a tone between bins reads within 0.1 dB
# Returns {resolution amplitudes}, bin k at k times the resolution.
proc spur::spectrum {interval samples} {
    set n [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($n)}]
    set pi [expr {acos(-1)}]
    set re {}
    set im {}
    set gain 0.0
    set index 0
    foreach sample $samples {
        set x [expr {2.0 * $pi * $index / $n}]
        set w [expr {0.21557895 - 0.41663158 * cos($x) + 0.277263158 * cos(2 * $x)
            - 0.083578947 * cos(3 * $x) + 0.006947368 * cos(4 * $x)}]
        set gain [expr {$gain + $w}]
        lappend re [expr {($sample - $mean) * $w}]
        lappend im 0.0
        incr index
    }
    spur::fft re im
    set amplitudes {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set magnitude [expr {hypot([lindex $re $k], [lindex $im $k])}]
        lappend amplitudes [expr {2.0 * $magnitude / $gain}]
    }
    return [list [expr {1.0 / ($n * $interval)}] $amplitudes]
}

# {frequency volts} of each line at ANT; lines under six bins (the window's main lobe about DC)
# and outside the coupling run are left out
proc spur::lines {interval samples coupling} {
    lassign [spur::spectrum $interval $samples] resolution amplitudes
    lassign $coupling frequencies
    set top [expr {$resolution * ([llength $amplitudes] - 1)}]
    if {$top > [lindex $frequencies end]} {
        spur::fail "the coupling run ends at [lindex $frequencies end] Hz, below the spectrum's $top Hz"
    }
    set lines {}
    for {set k 6} {$k < [llength $amplitudes]} {incr k} {
        set frequency [expr {$k * $resolution}]
        if {$frequency < [lindex $frequencies 0]} {
            continue
        }
        lappend lines [list $frequency \
            [expr {[lindex $amplitudes $k] * [spur::coupling_at $coupling $frequency]}]]
    }
    return $lines
}

# power into 50 ohm of a line of peak amplitude volts
proc spur::dbm {volts} {
    return [expr {10.0 * log10($volts * $volts / (2.0 * 50.0) / 1e-3)}]
}

# {dbm frequency} of the worst line
proc spur::worst {interval samples coupling} {
    set best -1.0
    set best_frequency 0.0
    foreach line [spur::lines $interval $samples $coupling] {
        lassign $line frequency volts
        if {$volts > $best} {
            set best $volts
            set best_frequency $frequency
        }
    }
    if {$best <= 0} {
        spur::fail "no line of the spectrum lies inside the coupling run"
    }
    return [list [spur::dbm $best] $best_frequency]
}

# the spectrum at ANT as "frequency_hz dbm" lines, for the datasheet's plot
proc spur::write_lines {path interval samples coupling} {
    set channel [open $path w]
    foreach line [spur::lines $interval $samples $coupling] {
        lassign $line frequency volts
        if {$volts > 0} {
            puts $channel "[format %.6g $frequency] [format %.3f [spur::dbm $volts]]"
        }
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: spur.tcl RAIL COUPLING ?SPECTRUM_OUT?"
        exit 1
    }
    if {[catch {
        lassign [spur::read_rail [lindex $argv 0]] interval samples
        set coupling [spur::read_coupling [lindex $argv 1]]
        lassign [spur::worst $interval $samples $coupling] dbm frequency
        if {[llength $argv] == 3} {
            spur::write_lines [lindex $argv 2] $interval $samples $coupling
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "spur_dbm = [format %.2f $dbm]"
    puts "spur_hz = [format %.6g $frequency]"
}
