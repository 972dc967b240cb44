# Trip-point search on fcmp in the fine_trim fixture: ngspice control fragments shared by
# benches/fine_trim.tcl and benches/trim_curve.tcl, which source this file after setting vdd,
# period, tctl, edge, vhalf and trials

proc at {cycles {delay 0}} { return [format %.6g [expr {$cycles * $::period + $delay}]] }

# ---- ngspice control fragments ------------------------------------------------------

# T4..T0 step from code vector $from to code vector $to at the controller's output delay
# after edge 1, where the controller changes TRIM (rtl/sar_ctrl.sv)
proc set_code {from to} {
    set out {}
    foreach bit {4 3 2 1 0} {
        set weight [expr {1 << $bit}]
        set twice [expr {2 * $weight}]
        lappend out "let level_from = $::vdd * (floor($from / $weight) - 2 * floor($from / $twice))"
        lappend out "let level_to = $::vdd * (floor($to / $weight) - 2 * floor($to / $twice))"
        lappend out "alter @vt$bit\[pwl\] = \[ 0 \$&level_from [at 1 $::tctl] \$&level_from [at 1 [expr {$::tctl + $::edge}]] \$&level_to \]"
    }
    return [join $out \n]
}

proc set_cal {on} {
    set level [expr {$on ? $::vdd : 0}]
    return "alter @vcal\[pwl\] = \[ 0 $level 1 $level 2 $level \]"
}

# One firing from a settled state: CLK falls 0.2 ns in; the run stops once OUTP or OUTN
# rises, and a decision still unresolved half a period later counts as 0. Now and then ngspice
# pauses such a run at its first point; that trial is run again to the end without stops.
proc trip_setup {} {
    set high [format %.6g [expr {0.5 * $::period - $::edge}]]
    return [join [list \
        "alter @vclk\[pulse\] = \[ $::vdd 0 0.2n $::edge $::edge $high [at 1] \]" \
        "alter @ven\[pwl\] = \[ 0 $::vdd 1 $::vdd 2 $::vdd 3 $::vdd 4 $::vdd \]"] \n]
}

proc trial {} {
    set stop [format %.6g [expr {0.2e-9 + 0.5 * $::period}]]
    return [join [list \
        "alter vdiff dc = \$&vtry" \
        "stop when v(outp) > $::vhalf" "stop when v(outn) > $::vhalf" \
        "tran 20p $stop 0 50p" \
        "if length(time) lt 3" "delete all" "tran 20p $stop 0 50p" "end" \
        "let dtry = v(outp)\[length(v(outp)) - 1\] gt $::vhalf" \
        "echo \"trial \$&vtry \$&dtry\" >> $::trials" \
        "if dtry gt 0.5" "let seen1 = 1" "else" "let seen0 = 1" "end" \
        "let tstop = time\[length(time) - 1\]" "delete all" "destroy all"] \n]
}

# Trip point: [lo, hi] bisected to (hi - lo) / 2^steps. If every decision fell on one side, the
# open end steps out by the bracket's width, doubling each time, until the other decision
# appears, and the bisection goes on to the same resolution.
proc search {name lo hi width steps result} {
    set t [trial]
    set resolution [format %.6g [expr {1.001 * $width / (1 << $steps)}]]
    set bisect [list "let vtry = (lo + hi) / 2" $t "if dtry gt 0.5" "let hi = vtry" "else" "let lo = vtry" "end"]
    set out [list "echo \"search $name\" >> $::trials" "let lo = $lo" "let hi = $hi" \
        "let seen0 = 0" "let seen1 = 0" "repeat $steps" {*}$bisect "end"]
    foreach {seen edge other sign same} {seen0 lo hi - 1 seen1 hi lo + 0} {
        lappend out "let moves = 0" "let widen = $width" \
            "while ($seen lt 0.5) & (moves lt 8)" "let $edge = $edge $sign widen" "let vtry = $edge" $t \
            "if dtry eq $same" "let $other = $edge" "end" \
            "let widen = 2 * widen" "let moves = moves + 1" "end"
    }
    lappend out "while (hi - lo) gt $resolution" {*}$bisect "end" "let $result = (lo + hi) / 2"
    return [join $out \n]
}
