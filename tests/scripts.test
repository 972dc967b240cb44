# Tests of the measurement scripts against the records in tests/cases

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts offset.tcl]
source [file join $root scripts code_error.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc errors_of {path vdd} {
    lmap one [code::conversions [raw::read $path] $vdd] {dict get $one error}
}

proc cli {script args} {
    global root
    set status [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output]
    list $status [lindex [split $output \n] end]
}

# Trip points

test trip-known {trip points of two bisections} -body {
    set found [trip::points [file join $cases trip_two.trials]]
    list [near [dict get $found offset] 3.7e-3 8e-6] [near [dict get $found second] -12.25e-3 8e-6]
} -result {1 1}

test trip-order {the same searches in the other order} -body {
    set found [trip::points [file join $cases trip_order.trials]]
    list [dict keys $found] [near [dict get $found offset] 3.7e-3 8e-6] [near [dict get $found second] -12.25e-3 8e-6]
} -result {{second offset} 1 1}

test trip-cli {magnitude and sign on the command line} -body {
    set status [catch {exec tclsh [file join $root scripts offset.tcl] [file join $cases trip_two.trials]} output]
    list $status [regexp {second_mv = 12\.24} $output] [regexp {second_signed_mv = -12\.24} $output] [regexp {offset_mv = 3\.69} $output]
} -result {0 1 1 1}

foreach {name why} {
    trip_one_sided {never crossed}
    trip_disordered {do not order}
    trip_garbled {a trial is}
    trip_wide {bracketed only}
    trip_cut {cut off}
    trip_absent {no record file}
} {
    test trip-fails-$name "a bad record fails: $name" -body {
        trip::points [file join $cases $name.trials]
    } -returnCodes error -match glob -result "*$why*"
    test trip-cli-fails-$name "the command fails: $name" -body {
        lindex [cli offset.tcl [file join $cases $name.trials]] 0
    } -result 1
}

# Raw file reader

test raw-binary-ascii {binary and ASCII files read alike} -body {
    set binary [raw::read [file join $cases convert_ten.raw]]
    set ascii [raw::read [file join $cases convert_ten_ascii.raw]]
    set times [raw::vector $binary time]
    list [dict get $binary points] [expr {[dict get $binary points] == [dict get $ascii points]}] \
        [near [raw::at $times [raw::vector $binary v(vin_p)] [lindex $times 5]] [lindex [raw::vector $ascii v(vin_p)] 5] 1e-9]
} -result {272 1 1}

test raw-interpolate {linear interpolation and crossings} -body {
    list [raw::at {0 1 2} {0 10 30} 1.5] [raw::at {0 2 4} {0 10 30} 3] [raw::crossings {0 1 2 3} {0 2 0 2} 1 rise] [raw::crossings {0 1 2 3} {0 2 0 2} 1 fall]
} -result {20.0 20.0 {0.5 2.5} 1.5}

test raw-outside {a time outside the run fails} -body {
    raw::at {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result "*outside*"

test raw-vector-alias {v(NAME) and NAME find each other} -body {
    set data [raw::read [file join $cases convert_ten.raw]]
    expr {[raw::vector $data sample] eq [raw::vector $data v(sample)] && [llength [raw::vector $data V(DOUT0)]] == 272}
} -result 1

test raw-missing-vector {a missing vector fails} -body {
    raw::vector [raw::read [file join $cases convert_ten.raw]] v(nothing)
} -returnCodes error -match glob -result "*no vector*"

# Code error

test code-known {per-conversion errors and the worst} -body {
    set conversions [code::conversions [raw::read [file join $cases convert_ten.raw]] 1.8]
    list [lmap one $conversions {dict get $one code}] [lmap one $conversions {dict get $one error}] [code::worst $conversions]
} -result {{3 29 61 95 127 144 170 200 231 252} {0 0 3 0 0 0 1 0 0 0} 3}

test code-ascii {the ASCII copy gives the same} -body {
    errors_of [file join $cases convert_ten_ascii.raw] 1.8
} -result {0 0 3 0 0 0 1 0 0 0}

test code-reversed {the same errors in the other order} -body {
    set conversions [code::conversions [raw::read [file join $cases convert_reversed.raw]] 1.8]
    list [lmap one $conversions {dict get $one error}] [code::worst $conversions]
} -result {{0 0 1 0 0 0 3 0 0 0} 3}

test code-trailing {a last sample cut off by the end of the run is no conversion} -body {
    errors_of [file join $cases convert_trailing.raw] 1.8
} -result {0 0 3 0 0 0 1 0 0 0}

test code-swapped {inputs the other way round show as mirrored codes} -body {
    code::worst [code::conversions [raw::read [file join $cases convert_swapped.raw]] 1.8]
} -result 249

test code-ends {clipped ends at 1.62 V and 300 MHz} -body {
    set conversions [code::conversions [raw::read [file join $cases convert_ends.raw]] 1.62]
    list [lmap one $conversions {dict get $one ideal}] [code::worst $conversions]
} -result {{0 1 254 255} 0}

test code-ideal {ideal codes at centres, and an input off centre} -body {
    list [code::ideal [expr {-127.5 * 1.6 / 256}]] [code::ideal [expr {0.5 * 1.6 / 256}]] [catch {code::ideal 0.0}]
} -result {0 128 1}

test code-cli {the command prints the worst} -body {
    cli code_error.tcl [file join $cases convert_ten.raw] -vdd 1.8 -count 10
} -result {0 {code_error_lsb = 3}}

test code-cli-count {a missing conversion fails} -body {
    lindex [cli code_error.tcl [file join $cases convert_ends.raw] -vdd 1.62 -count 10] 0
} -result 1

foreach {name why} {
    convert_cut {cut off}
    convert_garbled {unreadable header}
    convert_off_centre {not at a code centre}
    convert_no_strobe {no DVALID after it}
    convert_absent {no raw file}
} {
    test code-fails-$name "a bad run fails: $name" -body {
        code::conversions [raw::read [file join $cases $name.raw]] 1.8
    } -returnCodes error -match glob -result "*$why*"
    test code-cli-fails-$name "the command fails: $name" -body {
        lindex [cli code_error.tcl [file join $cases $name.raw] -vdd 1.8 -count 10] 0
    } -result 1
}

cleanupTests
