# SNDR, SFDR and ENOB of a coherent sine record
#
# The record holds N codes (N a power of two) of a sine with an odd whole number of periods in
# the record, so every bin is exact and no window is needed. The signal is its own bin; noise and
# distortion are every other bin but DC, up to and including N/2.

namespace eval spectrum {}

# Codes from a file of lines "CODE [TIME]"
proc spectrum::read_codes {path} {
    if {![file readable $path]} {
        error "no code file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "$path: the last line is cut off"
    }
    set codes {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set code [lindex $words 0]
        if {[llength $words] == 0 || [llength $words] > 2 || ![string is integer -strict $code]
            || $code < 0 || $code > 255} {
            error "$path line $number: unreadable code line '$line'"
        }
        lappend codes $code
    }
    return $codes
}

# In-place iterative radix-2 FFT of two lists (real, imaginary)
proc spectrum::fft {re im} {
    set n [llength $re]
    set bits 0
    while {(1 << $bits) < $n} {
        incr bits
    }
    # bit-reversed order
    set order {}
    for {set i 0} {$i < $n} {incr i} {
        set r 0
        for {set b 0} {$b < $bits} {incr b} {
            set r [expr {($r << 1) | (($i >> $b) & 1)}]
        }
        lappend order $r
    }
    set x {}
    set y {}
    foreach r $order {
        lappend x [lindex $re $r]
        lappend y [lindex $im $r]
    }
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $n} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set start 0} {$start < $n} {incr start $size} {
                set a [expr {$start + $k}]
                set b [expr {$a + $half}]
                set br [lindex $x $b]
                set bi [lindex $y $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $x $a]
                set ai [lindex $y $a]
                lset x $b [expr {$ar - $tr}]
                lset y $b [expr {$ai - $ti}]
                lset x $a [expr {$ar + $tr}]
                lset y $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $x $y]
}

# Figures of a record of values with `cycles` periods: a dict of sndr_db, sfdr_db, enob and the
# bin of the largest spur
proc spectrum::analyse {values cycles} {
    set n [llength $values]
    if {$n < 16 || ($n & ($n - 1)) != 0} {
        error "the record holds $n codes, not a power of two of at least 16"
    }
    if {![string is integer -strict $cycles] || $cycles <= 0 || $cycles >= $n / 2 || $cycles % 2 == 0} {
        error "$cycles periods in $n codes is not coherent (odd, below N/2)"
    }
    set zeros [lrepeat $n 0.0]
    lassign [fft $values $zeros] re im
    set signal 0.0
    set rest 0.0
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k <= $n / 2} {incr k} {
        set power [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
        if {$k < $n / 2} {
            set power [expr {2.0 * $power}]
        }
        if {$k == $cycles} {
            set signal $power
        } else {
            set rest [expr {$rest + $power}]
            if {$power > $spur} {
                set spur $power
                set spur_bin $k
            }
        }
    }
    if {$signal <= 0.0} {
        error "no signal in bin $cycles"
    }
    if {$rest <= 0.0} {
        error "the record holds no noise or distortion at all"
    }
    set sndr [expr {10.0 * log10($signal / $rest)}]
    return [dict create sndr_db $sndr sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        enob [expr {($sndr - 1.76) / 6.02}] spur_bin $spur_bin]
}

# Amplitude (peak, in codes) and phase (radians, of a sine starting at the first code) of the
# record's tone in bin `cycles`
proc spectrum::tone {values cycles} {
    set n [llength $values]
    lassign [fft $values [lrepeat $n 0.0]] re im
    set x [lindex $re $cycles]
    set y [lindex $im $cycles]
    return [list [expr {2.0 * hypot($x, $y) / $n}] [expr {atan2($x, -$y)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh spectrum.tcl CODES_FILE CYCLES \[-skip N\] \[-count N\]"
    set options [dict create -skip 0 -count 0]
    foreach {key value} [lrange $argv 2 end] {
        if {![dict exists $options $key] || ![string is integer -strict $value]} {
            puts stderr $usage
            exit 2
        }
        dict set options $key $value
    }
    if {[llength $argv] < 2} {
        puts stderr $usage
        exit 2
    }
    if {[catch {
        set codes [lrange [spectrum::read_codes [lindex $argv 0]] [dict get $options -skip] end]
        set count [dict get $options -count]
        if {$count > 0} {
            if {[llength $codes] < $count} {
                error "[llength $codes] codes after the skipped ones, not $count"
            }
            set codes [lrange $codes 0 [expr {$count - 1}]]
        }
        spectrum::analyse $codes [lindex $argv 1]
    } found]} {
        puts stderr "Error: $found"
        exit 1
    }
    puts [format "sndr_db = %.2f" [dict get $found sndr_db]]
    puts [format "sfdr_db = %.2f" [dict get $found sfdr_db]]
    puts [format "enob = %.3f" [dict get $found enob]]
}
