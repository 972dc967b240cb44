#!/usr/bin/env tclsh
# Fine comparator: trip points and the controller's trim search, in one ngspice run on fcmp

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "fine_trim: $name is not set"
        exit 1
    }
    return $::env($name)
}

set root [pwd]
set fixture [file join $root benches fine_trim.cir]
set offset_script [file join $root scripts offset.tcl]
set dir [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set vdd [need SIGNOFF_VDD]
set vcm [need SIGNOFF_VCM]
set fclk [need SIGNOFF_FCLK]
set sampled [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]

set period [expr {1.0 / $fclk}]
set tctl 1.5e-9
set edge 100e-12
set vhalf [expr {$vdd / 2.0}]
set trials fine_trim.trials

source [file join $root benches trip_search.tcl]

# Frame times from the edge lead cycles after the rising edge that starts cycle 0 of a frame
proc frame_at {lead cycles {delay 0}} { return [at [expr {$cycles - $lead}] $delay] }

# The controller's search: CAL = 1, bit b = 4..0 tried from edge 1 of its frame,
# five firings at 7.5 .. 11.5, majority 1 clears the bit. All five firings see the same
# input, and the decision history moves the trip point (about 0.2 mV on the schematic; on the
# extracted fcmp a firing leaves about 1 mV on the aux gates, half that input-referred), so a
# frame whose first decision is faster than one 2 mV from the trip (t_fast) is cut after that
# firing; other frames run until three decisions agree. The unsampled run steps the code at
# edge 1 and lets the aux gates settle as the controller does. A sampled run starts each frame from the operating point
# at the tried code, six cycles later, which leaves out only the settling that the unsampled run
# measures (aux_settle_mv).
proc calibration {settled} {
    set lead [expr {$settled ? 6 : 0}]
    set high [format %.6g [expr {0.5 * $::period - $::edge}]]
    set out [list [set_cal 1] "alter vdiff dc = 0" \
        "alter @vclk\[pulse\] = \[ $::vdd 0 [frame_at $lead 7.5] $::edge $::edge $high [at 1] \]" \
        "alter @ven\[pwl\] = \[ 0 0 [frame_at $lead 7 $::tctl] 0 [frame_at $lead 7 [expr {$::tctl + $::edge}]] $::vdd [frame_at $lead 12 $::tctl] $::vdd [frame_at $lead 12 [expr {$::tctl + $::edge}]] 0 \]" \
        "let code = 0" "let previous = 0" "let t_check = [frame_at $lead 7.5 [expr {$::edge / 2}]] + t_fast"]
    foreach weight {16 8 4 2 1} {
        lappend out "let tried = code + $weight" [set_code [expr {$settled ? "tried" : "previous"}] tried] \
            "stop when time > [frame_at $lead 8 0.01e-9]" "tran 100p [frame_at $lead 12 0.01e-9] 0 2n" \
            "meas tran vote find v(dec) at=[frame_at $lead 8]" \
            "meas tran out_p find v(outp) at=\$&t_check" "meas tran out_n find v(outn) at=\$&t_check" \
            "let votes = vote gt $::vhalf" "let firings = 1" \
            "if (out_p lt $::vhalf) & (out_n lt $::vhalf)" \
            "delete all" "stop when time > [frame_at $lead 10 0.01e-9]" "resume"
        foreach firing {2 3} {
            lappend out "meas tran vote find v(dec) at=[frame_at $lead [expr {7 + $firing}]]" \
                "let votes = votes + (vote gt $::vhalf)"
        }
        lappend out "let firings = 3" "if (votes gt 0.5) & (votes lt 2.5)" "delete all" "resume"
        foreach firing {4 5} {
            lappend out "meas tran vote find v(dec) at=[frame_at $lead [expr {7 + $firing}]]" \
                "let votes = votes + (vote gt $::vhalf)"
        }
        lappend out "let firings = 5" "end" "end" \
            "if votes lt firings / 2" "let code = tried" "end" \
            "echo \"calibration: tried code \$&tried, decisions 1: \$&votes of \$&firings, code \$&code\"" \
            "let previous = tried" "delete all" "destroy all"
    }
    return [join $out \n]
}

# Aux-gate error at the first firing after one of the search's code steps (CAL = 1, comparator idle)
proc settling {from to result} {
    return [join [list \
        [set_code $to $to] "op" "let aux_final = v(xdut.auxp) - v(xdut.auxn)" "destroy all" \
        [set_code $from $to] \
        "alter @vclk\[pulse\] = \[ $::vdd 0 1 $::edge $::edge 1 2 \]" \
        "alter @ven\[pwl\] = \[ 0 0 1 0 2 0 3 0 4 0 \]" \
        "tran 100p [at 7.5] 0 1n" \
        "meas tran aux_p find v(xdut.auxp) at=[at 7.5]" \
        "meas tran aux_n find v(xdut.auxn) at=[at 7.5]" \
        "let $result = abs(aux_p - aux_n - aux_final)" "destroy all"] \n]
}

# Near-trip sweep: firings 1 uV to 1 mV either side of a trip point, each run for half a
# period with no stop, counting those that take both outputs above half supply
proc near_trip {center result} {
    set stop [format %.6g [expr {0.2e-9 + 0.5 * $::period}]]
    set out [list "let $result = 0"]
    foreach step {1e-6 3e-6 1e-5 3e-5 1e-4 3e-4 1e-3 -1e-6 -3e-6 -1e-5 -3e-5 -1e-4 -3e-4 -1e-3} {
        lappend out "let vtry = $center + $step" "alter vdiff dc = \$&vtry" "tran 20p $stop 0 20p" \
            "let lower = (v(outp) lt v(outn)) * v(outp) + (v(outp) ge v(outn)) * v(outn)" \
            "if vecmax(lower) gt $::vhalf" "let $result = $result + 1" "end" "destroy all"
    }
    return [join $out \n]
}

proc tap_voltage {code result} {
    return [join [list [set_code $code $code] "op" "let $result = v(xdut.auxp)" "destroy all"] \n]
}

# ---- the deck ------------------------------------------------------------------------

set persistent {vtry dtry tstop t_fast t_check vote out_p out_n lo hi seen0 seen1 moves widen level_from level_to code previous tried votes firings
    aux_final trip_mid trip_trimmed trip_lowcm trip_near both_high trip_code0 trip_code31 tap0 tap31 settle settle_worst}
set control [list ".control" "save outp outn dec xdut.auxp xdut.auxn"]
foreach vector $persistent { lappend control "let $vector = 0" }
lappend control [set_cal 0] [trip_setup] \
    [set_code 16 16] [search offset_untrimmed -0.064 0.064 0.128 9 trip_mid] \
    "let vtry = trip_mid + 0.002" [trial] "let t_fast = tstop - [expr {0.2e-9 + $edge / 2}]" \
    "if t_fast gt [format %.6g [expr {0.4 * $period}]]" "let t_fast = [format %.6g [expr {0.4 * $period}]]" "end" \
    [calibration $sampled] \
    [set_cal 0] [trip_setup] [set_code code code] [search offset_trimmed -0.003 0.003 0.006 5 trip_trimmed] \
    "alter vcm dc = [expr {$vcm - 0.01}]" \
    [search offset_trimmed_lowcm "trip_trimmed - 0.0008" "trip_trimmed + 0.0008" 0.0016 3 trip_lowcm] \
    "alter vcm dc = $vcm"
if {!$sampled} {
    lappend control \
        [search near_trip "trip_trimmed - 0.0002" "trip_trimmed + 0.0002" 0.0004 8 trip_near] \
        [near_trip trip_near both_high] "echo \"fine_trim both \$&both_high\"" \
        [set_code 0 0] [search trip_code0 "trip_mid + 0.035" "trip_mid + 0.065" 0.03 6 trip_code0] \
        [set_code 31 31] [search trip_code31 "trip_mid - 0.065" "trip_mid - 0.035" 0.03 6 trip_code31] \
        [set_cal 1] [tap_voltage 0 tap0] [tap_voltage 31 tap31]
    foreach {from to} {16 24 24 28} {
        lappend control [settling $from $to settle] "if settle gt settle_worst" "let settle_worst = settle" "end"
    }
    lappend control "echo \"fine_trim pitch \$&tap0 \$&tap31\"" "echo \"fine_trim settle \$&settle_worst\""
}
lappend control "echo \"fine_trim code \$&code\"" "echo \"fine_trim done\"" ".endc"

cd $dir
file delete -force $trials
set deck [open fine_trim.sp w]
puts $deck "* fcmp trip points and trim search"
puts $deck ".include $header"
puts $deck ".include $netlist"
puts $deck ".include $fixture"
puts $deck ".option bypass=1"
puts $deck [join $control \n]
puts $deck ".end"
close $deck

# ---- run and report ------------------------------------------------------------------

if {[catch {exec ngspice -b fine_trim.sp > fine_trim.log 2>@1} message]} {
    puts stderr "fine_trim: ngspice failed ($message), see $dir/fine_trim.log"
    exit 1
}
set log [open fine_trim.log]
set text [read $log]
close $log
if {[regexp -line {^\s*(Error|ERROR|Fatal).*$|Timestep too small.*$|simulation\(s\) aborted} $text bad]} {
    puts stderr "fine_trim: ngspice reported: $bad"
    exit 1
}
if {![regexp -line {^fine_trim code (\S+)} $text -> code] || ![string match "*fine_trim done*" $text]} {
    puts stderr "fine_trim: the run did not finish, see $dir/fine_trim.log"
    exit 1
}

if {[catch {exec tclsh $offset_script [file join $dir $trials]} found]} {
    puts stderr "fine_trim: offset script failed: $found"
    exit 1
}
foreach line [split $found \n] {
    if {[regexp {^\s*(\w+)_mv\s*=\s*(\S+)} $line -> name value]} {
        set figure($name) $value
    }
}
foreach name {offset_untrimmed offset_trimmed offset_trimmed_lowcm} {
    if {![info exists figure($name)] || ![info exists figure(${name}_signed)]} {
        puts stderr "fine_trim: the offset script gave no trip point for $name"
        exit 1
    }
    puts [format "%s_mv = %.4f" $name [expr {abs($figure(${name}_signed))}]]
    puts [format "%s_signed_mv = %.4f" $name $figure(${name}_signed)]
}
puts [format "trim_code = %d" [expr {round($code)}]]

if {!$sampled} {
    foreach name {trip_code0 trip_code31} {
        if {![info exists figure(${name}_signed)]} {
            puts stderr "fine_trim: the offset script gave no trip point for $name"
            exit 1
        }
    }
    set mid $figure(offset_untrimmed_signed)
    set low $figure(trip_code0_signed)
    set high $figure(trip_code31_signed)
    regexp -line {^fine_trim pitch (\S+) (\S+)} $text -> tap0 tap31
    regexp -line {^fine_trim settle (\S+)} $text -> settle
    set step [expr {abs($low - $high) / 31.0}]
    set gain [expr {$step / (1000.0 * ($tap31 - $tap0) / 31.0)}]
    # Code 0 must raise the trip point and code 31 lower it; a trim that pushes the wrong
    # way gives a negative range
    puts [format "trim_range_mv = %.3f" [expr {min($low - $mid, $mid - $high)}]]
    puts [format "trim_step_mv = %.4f" $step]
    puts [format "trim_pitch_mv = %.4f" [expr {1000.0 * ($tap31 - $tap0) / 31.0}]]
    puts [format "aux_settle_mv = %.4f" [expr {1000.0 * $settle * $gain}]]
    if {![regexp -line {^fine_trim both (\S+)} $text -> both]} {
        puts stderr "fine_trim: the near-trip sweep did not report"
        exit 1
    }
    puts [format "both_high_firings = %d" [expr {round($both)}]]
}
