# Generator of the script test records in this folder (run: tclsh tests/cases/make_cases.tcl)
#
# Every file it writes is generated; the known answers are in expected.txt beside them.

set here [file dirname [file normalize [info script]]]

proc write_file {path text {binary 0}} {
    set stream [open $path w]
    if {$binary} {
        fconfigure $stream -translation binary
    }
    puts -nonewline $stream $text
    close $stream
}

# Trial records

# A bisection against an ideal comparator with this trip point
proc bisect {name trip {low -0.064} {high 0.064} {steps 14}} {
    set lines [list "search $name"]
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set decision [expr {$middle > $trip}]
        lappend lines [format "trial %.9f %d" $middle $decision]
        if {$decision} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [join $lines \n]
}

write_file $here/trip_two.trials "# two searches, positive then negative trip\n[bisect offset 0.0037]\n[bisect second -0.01225]\n"
write_file $here/trip_order.trials "[bisect second -0.01225]\n[bisect offset 0.0037]\n"
write_file $here/trip_one_sided.trials "search offset\ntrial 0.010 1\ntrial 0.005 1\ntrial 0.0025 1\n"
write_file $here/trip_disordered.trials "search offset\ntrial 0.0020 1\ntrial 0.0030 0\ntrial 0.0025 1\n"
write_file $here/trip_garbled.trials "search offset\ntrial 0.0020 maybe\n"
write_file $here/trip_wide.trials "search offset\ntrial -0.002 0\ntrial 0.002 1\n"
set whole "[bisect offset 0.0037]\n"
write_file $here/trip_cut.trials [string range $whole 0 end-5]

# Converter runs as raw files

# Conversions: differential input (volts) and the code the converter gave
proc run_raw {conversions {period 4.1666667e-9} {vdd 1.8} {layout normal} {trailing 0}} {
    set frame [expr {12 * $period}]
    set edge 100e-12
    set names [list time v(sample) v(dvalid) v(cal_done) v(vin_p) v(vin_n)]
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend names v(dout$bit)
    }

    # breakpoints of every signal as (time value) pairs
    set count [llength $conversions]
    set start [expr {2 * $frame}]
    set sample [list 0 0]
    set valid [list 0 0]
    set done [list 0 0 [expr {$start - $frame}] 0 [expr {$start - $frame + $edge}] $vdd]
    set input [list 0 0.75]
    set codes [list 0 0]
    for {set index 0} {$index <= $count + $trailing} {incr index} {
        set t0 [expr {$start + $index * $frame}]
        if {$index < $count + $trailing} {
            lappend sample $t0 0 [expr {$t0 + $edge}] $vdd [expr {$t0 + 2 * $period}] $vdd [expr {$t0 + 2 * $period + $edge}] 0
        }
        if {$index < $count} {
            set volts [lindex $conversions $index 0]
            set before [lindex $input end]
            lappend input [expr {$t0 - 5 * $period}] $before [expr {$t0 - 5 * $period + $edge}] $volts
        }
        if {$index > 0 && $index <= $count} {
            set code [lindex $conversions [expr {$index - 1}] 1]
            lappend valid $t0 0 [expr {$t0 + $edge}] $vdd [expr {$t0 + $period}] $vdd [expr {$t0 + $period + $edge}] 0
            lappend codes [expr {$t0 - $edge}] [lindex $codes end] $t0 $code
            # a stranger code once DVALID has fallen: reading at the wrong edge shows
            lappend codes [expr {$t0 + $period + 2 * $edge}] $code [expr {$t0 + $period + 3 * $edge}] [expr {$code ^ 0x5a}]
        }
    }
    set stop [expr {$start + ($count + $trailing + 1) * $frame - ($trailing ? 8 * $period : -$period)}]

    # every breakpoint, and one point each period between them
    set times [list 0.0 $stop]
    foreach wave [list $sample $valid $done $input $codes] {
        foreach {time value} $wave {
            lappend times $time
        }
    }
    for {set t 0.0} {$t < $stop} {set t [expr {$t + $period}]} {
        lappend times $t
    }
    set times [lsort -real -unique $times]
    set columns [list $times]
    foreach wave [list $sample $valid $done] {
        lappend columns [lmap t $times {pwl $wave $t}]
    }
    lappend columns [lmap t $times {expr {0.8 + [pwl $input $t] / 2.0}}]
    lappend columns [lmap t $times {expr {0.8 - [pwl $input $t] / 2.0}}]
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend columns [lmap t $times {expr {(int([pwl $codes $t]) >> $bit & 1) * $vdd}}]
    }
    if {$layout eq "swapped"} {
        set columns [lreplace $columns 4 5 [lindex $columns 5] [lindex $columns 4]]
    }
    return [list $names $columns]
}

proc pwl {pairs t} {
    set previous_t [lindex $pairs 0]
    set previous_v [lindex $pairs 1]
    foreach {time value} [lrange $pairs 2 end] {
        if {$t < $time} {
            if {$time == $previous_t} {
                return $value
            }
            return [expr {$previous_v + ($value - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    return $previous_v
}

proc raw_text {names columns format} {
    set points [llength [lindex $columns 0]]
    set header "Title: converter record\nDate: generated\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\t[expr {$index ? {voltage} : {time}}]\n"
        incr index
    }
    if {$format eq "binary"} {
        set flat {}
        for {set point 0} {$point < $points} {incr point} {
            foreach column $columns {
                lappend flat [lindex $column $point]
            }
        }
        return "${header}Binary:\n[binary format q* $flat]"
    }
    set body "Values:\n"
    for {set point 0} {$point < $points} {incr point} {
        append body " $point"
        foreach column $columns {
            append body "\t[format %.12g [lindex $column $point]]\n"
        }
    }
    return $header$body
}

proc lsb_centre {code} {
    return [expr {($code - 127.5) * 1.6 / 256}]
}

# ten conversions over the range; errors of 3 and -1 LSB at two of them
set ten {}
foreach code {3 29 58 95 127 144 171 200 231 252} shift {0 0 3 0 0 0 -1 0 0 0} {
    lappend ten [list [lsb_centre $code] [expr {$code + $shift}]]
}
lassign [run_raw $ten] names columns
write_file $here/convert_ten.raw [raw_text $names $columns binary] 1
write_file $here/convert_ten_ascii.raw [raw_text $names $columns ascii]

# the same errors met in the other order
set reversed {}
foreach code {3 29 58 95 127 144 171 200 231 252} shift {0 0 -1 0 0 0 3 0 0 0} {
    lappend reversed [list [lsb_centre $code] [expr {$code + $shift}]]
}
lassign [run_raw $reversed] names columns
write_file $here/convert_reversed.raw [raw_text $names $columns binary] 1

# a run that stops while an eleventh sample converts, and one whose DVALID stops after five
lassign [run_raw $ten 4.1666667e-9 1.8 normal 1] names columns
write_file $here/convert_trailing.raw [raw_text $names $columns binary] 1
lassign [run_raw [lrange $ten 0 4] 4.1666667e-9 1.8 normal 5] names columns
write_file $here/convert_no_strobe.raw [raw_text $names $columns binary] 1

# inputs wired the other way round: every code is mirrored
lassign [run_raw $ten 4.1666667e-9 1.8 swapped] names columns
write_file $here/convert_swapped.raw [raw_text $names $columns binary] 1

# clipped ends at 1.62 V and 300 MHz, all exact
set ends {}
foreach code {0 1 254 255} {
    lappend ends [list [lsb_centre $code] $code]
}
lassign [run_raw $ends 3.3333333e-9 1.62] names columns
write_file $here/convert_ends.raw [raw_text $names $columns binary] 1

# an input off its code centre
lassign [run_raw [list [list [expr {[lsb_centre 100] + 0.003}] 100]]] names columns
write_file $here/convert_off_centre.raw [raw_text $names $columns binary] 1

# a run cut off in its data, and one with a garbled header
set whole [raw_text {*}[run_raw $ten] binary]
write_file $here/convert_cut.raw [string range $whole 0 end-400] 1
write_file $here/convert_garbled.raw [string map {"No. Points:" "No. Pints"} $whole] 1

write_file $here/expected.txt [join {
    "trip_two.trials: offset 3.7 mV, second -12.25 mV (bisection of 14 steps over +/-64 mV)"
    "trip_order.trials: the same searches in the other order"
    "trip_one_sided.trials, trip_disordered.trials, trip_garbled.trials, trip_wide.trials, trip_cut.trials: must fail"
    "convert_ten.raw, convert_ten_ascii.raw: codes 3 29 58 95 127 144 171 200 231 252, errors 0 0 3 0 0 0 1 0 0 0, worst 3"
    "convert_reversed.raw: errors 0 0 1 0 0 0 3 0 0 0, worst 3"
    "convert_trailing.raw: as convert_ten.raw, with an eleventh sample cut off by the end of the run"
    "convert_no_strobe.raw: five conversions, then five samples with no DVALID: must fail"
    "convert_swapped.raw: inputs wired the other way round, worst error 249"
    "convert_ends.raw: codes 0 1 254 255 at 1.62 V and 300 MHz, worst 0"
    "convert_off_centre.raw, convert_cut.raw, convert_garbled.raw: must fail"
} \n]\n
