# Comparator trip points from trial records
#
# A record file holds one or more searches. Each trial is one firing of the comparator at a held
# differential input:
#     search NAME
#     trial VOLTS DECISION
# The trip point is the midpoint between the highest input decided 0 and the lowest decided 1.
# The comparator decides 1 above its trip point, so the trip point is its input-referred offset.

namespace eval trip {
    variable widest 0.5e-3
}

proc trip::read {path} {
    if {![file readable $path]} {
        error "no record file $path"
    }
    set stream [open $path r]
    set text [::read $stream]
    close $stream
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "$path: the last line is cut off"
    }

    set searches [dict create]
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            search {
                if {[llength $words] != 2 || ![regexp {^[A-Za-z]\w*$} [lindex $words 1]]} {
                    error "$path:$number: a search needs one name of letters, digits and _"
                }
                set current [lindex $words 1]
                if {[dict exists $searches $current]} {
                    error "$path:$number: search $current appears twice"
                }
                dict set searches $current {}
            }
            trial {
                lassign $words - volts decision
                if {$current eq ""} {
                    error "$path:$number: a trial before any search"
                }
                if {[llength $words] != 3 || ![string is double -strict $volts] || $decision ni {0 1}} {
                    error "$path:$number: a trial is 'trial VOLTS 0|1', not '$line'"
                }
                dict lappend searches $current [list $volts $decision]
            }
            default {
                error "$path:$number: unreadable line '$line'"
            }
        }
    }
    if {[dict size $searches] == 0} {
        error "$path holds no search"
    }
    return $searches
}

# Trip point of one search, in volts
proc trip::point {trials {name search}} {
    variable widest
    set zeros {}
    set ones {}
    foreach trial $trials {
        lassign $trial volts decision
        if {$decision} {
            lappend ones $volts
        } else {
            lappend zeros $volts
        }
    }
    if {[llength $zeros] == 0 || [llength $ones] == 0} {
        error "$name: every trial decided the same, so the search never crossed the trip point"
    }
    set high0 [tcl::mathfunc::max {*}$zeros]
    set low1 [tcl::mathfunc::min {*}$ones]
    if {$high0 >= $low1} {
        error "$name: decided 0 at [format %.4g $high0] V but 1 at [format %.4g $low1] V, so the decisions do not order by input"
    }
    if {$low1 - $high0 > $widest} {
        error "$name: the trip point is bracketed only to [format %.3g [expr {($low1 - $high0) * 1e3}]] mV"
    }
    return [expr {($high0 + $low1) / 2.0}]
}

proc trip::points {path} {
    set found [dict create]
    dict for {name trials} [trip::read $path] {
        dict set found $name [trip::point $trials $name]
    }
    return $found
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh offset.tcl RECORDS"
        exit 2
    }
    if {[catch {trip::points [lindex $argv 0]} found]} {
        puts stderr "Error: $found"
        exit 1
    }
    dict for {name volts} $found {
        puts [format "%s_mv = %.6g" $name [expr {abs($volts) * 1e3}]]
        puts [format "%s_signed_mv = %.6g" $name [expr {$volts * 1e3}]]
    }
}
