# scripts/spectrum.tcl: SNDR, SFDR and ENOB of coherent records with known answers

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]

# 1024 points, 509 periods, amplitude a, plus harmonics {order dBc ...}; quantized to 8 bits
# when asked
proc record {amplitude harmonics {quantize 0}} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set i 0} {$i < 1024} {incr i} {
        set phase [expr {2.0 * $pi * 509 * $i / 1024.0 + 0.3}]
        set v [expr {127.5 + $amplitude * sin($phase)}]
        foreach {order dbc} $harmonics {
            set v [expr {$v + $amplitude * 10 ** ($dbc / 20.0) * sin($order * $phase + 1.1)}]
        }
        lappend values [expr {$quantize ? int(floor($v + 0.5)) : $v}]
    }
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test spectrum-quantized {an ideal 8-bit sine at -0.5 dBFS reads 6.02 N + 1.76 - 0.5 dB} -body {
    set found [spectrum::analyse [record [expr {127.5 * 10 ** (-0.5 / 20)}] {} 1] 509]
    list [near [dict get $found sndr_db] 49.42 0.3] [near [dict get $found enob] 7.92 0.05]
} -result {1 1}

test spectrum-harmonics {third at -40 dBc and fifth at -50 dBc: SFDR 40 dB at bin 503} -body {
    set found [spectrum::analyse [record 100.0 {3 -40 5 -50}] 509]
    list [near [dict get $found sfdr_db] 40.0 0.01] [dict get $found spur_bin] \
        [near [dict get $found sndr_db] [expr {-10 * log10(1e-4 + 1e-5)}] 0.01]
} -result {1 503 1}

test spectrum-harmonics-swapped {the larger spur is the fifth when the order is swapped} -body {
    set found [spectrum::analyse [record 100.0 {3 -50 5 -40}] 509]
    list [near [dict get $found sfdr_db] 40.0 0.01] [dict get $found spur_bin]
} -result {1 497}

test spectrum-noise-doubled {twice the distortion power costs 3.01 dB of SNDR} -body {
    set once [dict get [spectrum::analyse [record 100.0 {3 -40}] 509] sndr_db]
    set twice [dict get [spectrum::analyse [record 100.0 {3 -40 5 -40}] 509] sndr_db]
    near [expr {$once - $twice}] 3.01 0.01
} -result 1

test spectrum-not-power-of-two {a record of 1000 codes fails} -body {
    spectrum::analyse [lrange [record 100.0 {3 -40}] 0 999] 509
} -returnCodes error -match glob -result {*not a power of two*}

test spectrum-even-cycles {an even number of periods is not coherent} -body {
    spectrum::analyse [record 100.0 {3 -40}] 508
} -returnCodes error -match glob -result {*not coherent*}

test spectrum-file {a code file reads back} -setup {
    set path [makeFile "12 100.0\n250 150.0\n0 200.0" codes_good.txt]
} -body {
    spectrum::read_codes $path
} -cleanup {
    removeFile codes_good.txt
} -result {12 250 0}

test spectrum-file-garbled {a code that is not a byte fails} -setup {
    set path [makeFile "12\n256\n3" codes_garbled.txt]
} -body {
    spectrum::read_codes $path
} -cleanup {
    removeFile codes_garbled.txt
} -returnCodes error -match glob -result {*line 2*}

test spectrum-file-cut {a last line without its end fails} -setup {
    set path [file join [temporaryDirectory] codes_cut.txt]
    set stream [open $path w]
    puts -nonewline $stream "12 100.0\n250 15"
    close $stream
} -body {
    spectrum::read_codes $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*cut off*}

test spectrum-file-missing {a missing file fails} -body {
    spectrum::read_codes [file join [temporaryDirectory] no_such_codes.txt]
} -returnCodes error -match glob -result {no code file*}

test spectrum-cli-skip {the command line skips and counts codes} -setup {
    set path [file join [temporaryDirectory] codes_cli.txt]
    set stream [open $path w]
    puts $stream "0\n255"
    foreach code [record [expr {127.5 * 10 ** (-0.5 / 20)}] {} 1] {
        puts $stream $code
    }
    puts $stream "0\n0\n0"
    close $stream
} -body {
    set status [catch {exec tclsh [file join $root scripts spectrum.tcl] $path 509 -skip 2 -count 1024} output]
    list $status [regexp {sndr_db = 49\.[3-5]} $output]
} -cleanup {
    file delete $path
} -result {0 1}

test spectrum-cli-short {fewer codes than counted fail} -setup {
    set path [makeFile [join [lrepeat 50 7] \n] codes_short.txt]
} -body {
    exec tclsh [file join $root scripts spectrum.tcl] $path 31 -skip 2 -count 64
} -cleanup {
    removeFile codes_short.txt
} -returnCodes error -match glob -result {*48 codes after the skipped ones, not 64*}

test spectrum-tone {amplitude and phase of the tone, both signs of phase} -body {
    set pi [expr {acos(-1.0)}]
    set found {}
    foreach {amplitude phase} {100.0 0.3 50.0 -1.2} {
        set values {}
        for {set i 0} {$i < 64} {incr i} {
            lappend values [expr {127.5 + $amplitude * sin(2.0 * $pi * 31 * $i / 64.0 + $phase)}]
        }
        lassign [spectrum::tone $values 31] a p
        lappend found [near $a $amplitude 1e-9] [near $p $phase 1e-9]
    }
    set found
} -result {1 1 1 1}

cleanupTests
