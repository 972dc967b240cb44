# Block runs that parameterise the real-number model at one corner
#
# Four short ngspice runs through the corner's header and netlist: the switches and arrays in the
# converter's frame, the fine comparator, the coarse comparator, and the comparators' noise. Each
# run echoes "param NAME VALUE" lines; model_blocks::run collects them into one dict.

namespace eval model_blocks {}

proc model_blocks::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc model_blocks::num {value} { return [format %.6g $value] }

# Deck around a body: header, netlist, body, then the corner's parameters again so they win over
# any default in the body
proc model_blocks::write_deck {path title body} {
    set stream [open $path w]
    puts $stream "* $title"
    puts $stream ".include [need SIGNOFF_HEADER]"
    puts $stream ".include [need SIGNOFF_NETLIST]"
    puts $stream $body
    foreach name {vdd vref vtrim vcm fclk} {
        puts $stream ".param $name=[need SIGNOFF_[string toupper $name]]"
    }
    puts $stream ".end"
    close $stream
}

# An assembly bench (benches/convert.sp, benches/power.sp) as a deck through the corner's header
# and netlist, in the current folder, with the controller's d_cosim image built beside it
# (ngspice lowers the case of sim_args, so a relative lower-case name is used)
proc model_blocks::assembly_deck {root bench path title} {
    exec iverilog -g2012 -s sar_ctrl_cosim -o ctrl.vvp [file join $root rtl sar_ctrl_cosim.sv] \
        [file join $root rtl sar_ctrl.sv] 2>@1
    set stream [open [file join $root spice sar_ctrl.spice]]
    set text [string map [list {$ROOT/build/rtl/sar_ctrl.vvp} ./ctrl.vvp] [read $stream]]
    close $stream
    if {![string match "*./ctrl.vvp*" $text]} {
        error "spice/sar_ctrl.spice no longer names the image as \$ROOT/build/rtl/sar_ctrl.vvp"
    }
    set stream [open sar_ctrl.spice w]
    puts -nonewline $stream $text
    close $stream

    set stream [open [file join $root benches $bench]]
    set lines [split [read $stream] \n]
    close $stream
    set body {}
    foreach line [lrange $lines 1 end] {
        switch -exact -- [string trim $line] {
            ".include ../spice/orpsa_core.spice" {
                lappend body ".include [file join $root spice orpsa_core.spice]"
            }
            ".include ../spice/sar_ctrl.spice" { lappend body ".include sar_ctrl.spice" }
            ".include orpsa_fixture.spice" {
                lappend body ".include [file join $root benches orpsa_fixture.spice]"
            }
            ".end" { }
            default { lappend body $line }
        }
    }
    write_deck $path $title [join $body \n]
}

# Run one deck in the current folder and return its parameters
proc model_blocks::simulate {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice failed on $name ($message), see [pwd]/$name.log"
    }
    set stream [open $name.log]
    set text [read $stream]
    close $stream
    if {[catch {parse_log $name $text} found]} {
        error "$found, see [pwd]/$name.log"
    }
    return $found
}

# "param NAME VALUE" lines of a run's log, which must hold no error and end with "done NAME"
proc model_blocks::parse_log {name text} {
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*$|Timestep too small.*$|simulation\(s\) aborted} $text bad]} {
        error "ngspice reported on $name: $bad"
    }
    if {[regexp -line {^bracket .*$} $text bad]} {
        error "$name: $bad"
    }
    if {![regexp -line "^done $name\\s*\$" $text]} {
        error "the $name run did not finish"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^param (\w+) (\S+)\s*$} $line -> key value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$name: parameter $key reads '$value'"
            }
            dict set found $key $value
        }
    }
    if {[dict size $found] == 0} {
        error "the $name run gave no parameter"
    }
    return $found
}

# PWL source text from a list of (time level) pairs, with edges of the given width
proc model_blocks::pwl {start steps edge} {
    set points [list 0 $start]
    set level $start
    foreach {time to} $steps {
        lappend points [num $time] [num $level] [num [expr {$time + $edge}]] [num $to]
        set level $to
    }
    return "pwl([join $points])"
}

# ---- switches and arrays ----------------------------------------------------------------

# One run of S1, S2, both arrays and both comparators as loads, fed through 200 ohm. The fine
# comparator fires through each fine phase as in a conversion: its input pair, firing, takes the
# fine steps about 1 % below their value with it idle. The coarse comparator stays idle.
# Before the frames, X and Y track a staircase across the input range with S2 closed: the
# settling area of each 0.2 V step per side gives the track time constant at that level
# (integral of (v_in - x) over the step, the first moment of the step response), and the
# source's charge the capacitance on X and Y. Then two conversion frames at +0.735 V and
# -0.735 V. The coarse decisions come from sources, H H H H then L L L L, which leave residues
# near -15 and +15 mV. The fine comparator sets the fine bits itself, as in the converter, and
# from those residues it takes every bit one way in one frame and the other way in the other;
# each step's direction is read from the bit's latches. X tracks the second input alone, with S2
# open, from edge 9 of the first frame, and that step's charge gives X without Y.
proc model_blocks::arrays_body {} {
    set vdd [need SIGNOFF_VDD]
    set vcm [need SIGNOFF_VCM]
    set period [expr {1.0 / [need SIGNOFF_FCLK]}]
    set edge 100e-12
    set tctl 1.5e-9
    set tcmp 0.6e-9
    set window [expr {1.2 * $period}]
    set frame_a [expr {7 * $period}]
    set frame_b [expr {19 * $period}]
    set stop [expr {31 * $period}]

    # staircase, per side 0.2 V a step from vcm - 0.4 up (P) and vcm + 0.4 down (N)
    set stair_p {}
    set stair_n {}
    set measures {}
    for {set k 0} {$k < 4} {incr k} {
        set t [expr {2 * $period + $k * $window}]
        lappend stair_p $t [expr {$vcm - 0.2 + 0.2 * $k}]
        lappend stair_n $t [expr {$vcm + 0.2 - 0.2 * $k}]
        set from [num $t]
        set to [num [expr {$t + $window}]]
        lappend measures "echo \"param track_level_v_$k [num [expr {$vcm - 0.3 + 0.2 * $k}]]\"" \
            "echo \"param track_level_v_[expr {4 + $k}] [num [expr {$vcm + 0.3 - 0.2 * $k}]]\"" \
            "meas tran area_p integ lag_p from=$from to=$to" \
            "meas tran area_n integ lag_n from=$from to=$to" \
            "meas tran charge_p integ i(vinp_src) from=$from to=$to" \
            "meas tran charge_n integ i(vinn_src) from=$from to=$to" \
            "let tau_p = 1e9 * area_p / 0.2" "let tau_n = 1e9 * area_n / 0.2" \
            "let cap_p = -1e15 * charge_p / 0.2" "let cap_n = 1e15 * charge_n / 0.2" \
            "echo \"param track_tau_ns_$k \$&tau_p\"" \
            "echo \"param track_tau_ns_[expr {4 + $k}] \$&tau_n\"" \
            "echo \"param track_cap_ff_$k \$&cap_p\"" \
            "echo \"param track_cap_ff_[expr {4 + $k}] \$&cap_n\""
    }
    # frame A input after the staircase; frame B input in frame A's fine phase, tracked by X alone
    set t_end [expr {2 * $period + 4 * $window}]
    set level 0.735
    lappend stair_p $t_end [expr {$vcm + $level / 2}]
    lappend stair_n $t_end [expr {$vcm - $level / 2}]
    set t_alone [expr {$frame_a + 9 * $period}]
    lappend stair_p $t_alone [expr {$vcm - $level / 2}]
    lappend stair_n $t_alone [expr {$vcm + $level / 2}]
    lappend measures \
        "meas tran charge_p integ i(vinp_src) from=[num $t_alone] to=[num [expr {$frame_a + 12 * $period}]]" \
        "let cap_x = 1e15 * charge_p / $level" "echo \"param cap_x_ff \$&cap_x\""

    # controller outputs: S1 and S2 close after the operating point; the arrays stay in their
    # sampling state until frame A
    set on $vdd
    set sample [list [expr {$tctl}] $on [expr {$frame_a + 2 * $period + $tctl}] 0 \
        [expr {$frame_a + 8 * $period + $tctl}] $on [expr {$frame_b + 2 * $period + $tctl}] 0]
    set xfer [list $tctl $on \
        [expr {$frame_a + 6.5 * $period + $tctl}] 0 [expr {$frame_b + $tctl}] $on \
        [expr {$frame_b + 6.5 * $period + $tctl}] 0]
    set reset_c [list [expr {$frame_a + $period + $tctl}] 0 [expr {$frame_a + 8 * $period + $tctl}] $on \
        [expr {$frame_b + $period + $tctl}] 0]
    set reset_f [list [expr {$frame_a + $period + $tctl}] 0 [expr {$frame_b + $tctl}] $on \
        [expr {$frame_b + $period + $tctl}] 0]

    # selects 0.1 ns after their edges, one cycle wide; decisions tcmp after CLK would fall, and
    # low again 0.2 ns before the next select, since no CLK edge closes the latches here
    set sources {}
    foreach {name first} {selc 2 self 7} {
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set edges {}
            foreach base [list $frame_a $frame_b] {
                set t [expr {$base + ($first + 3 - $bit) * $period + 100e-12}]
                lappend edges $t $on [expr {$t + $period - $edge}] 0
            }
            lappend sources "v$name$bit $name$bit 0 [pwl 0 $edges $edge]"
        }
    }
    set width [expr {0.5 * $period - 0.1e-9 - $tcmp - $edge}]

    # CLK high in the first half of cycles 7 to 12 of each frame, the fine comparator enabled
    # from edge 7 to edge 12 at the controller's delay
    set clock {}
    set enable_f {}
    foreach base [list $frame_a $frame_b] {
        for {set k 7} {$k <= 12} {incr k} {
            lappend clock [expr {$base + $k * $period}] $on [expr {$base + ($k + 0.5) * $period}] 0
        }
        lappend enable_f [expr {$base + 7 * $period + $tctl}] $on [expr {$base + 12 * $period + $tctl}] 0
    }
    # firing cycles (k + 0.5) of each frame, by decision source
    set plan {dpc {2 3 4 5} dnc {14 15 16 17}}
    foreach {name cycles} $plan {
        set edges {}
        foreach k $cycles {
            set t [expr {$frame_a + ($k + 0.5) * $period + $tcmp}]
            lappend edges $t $on [expr {$t + $width}] 0
        }
        lappend sources "v$name $name 0 [pwl 0 $edges $edge]"
    }

    # frame measurements: X before each coarse firing and before S2 opens, Y before each fine
    # firing and at the end of the frame
    foreach {tag base} [list a $frame_a b $frame_b] {
        foreach k {2 3 4 5} {
            set t [num [expr {$base + ($k + 0.5) * $period}]]
            lappend measures "meas tran x${tag}_$k find xd at=$t"
        }
        set t6 [num [expr {$base + 6.5 * $period + $tctl - 0.2e-9}]]
        lappend measures "meas tran x${tag}_6 find xd at=$t6"
        foreach k {7 8 9 10 11} {
            set t [num [expr {$base + ($k + 0.5) * $period}]]
            lappend measures "meas tran y${tag}_$k find yd at=$t"
        }
        set t2 [num [expr {$base + 2.5 * $period}]]
        foreach side {p n} {
            lappend measures "meas tran held_${tag}_$side find v(x$side) at=$t2" \
                "meas tran source_${tag}_$side find v(in${side}_src) at=$t2" \
                "let pedestal = 1e3 * (held_${tag}_$side - source_${tag}_$side)" \
                "echo \"param s1_source_v_${tag}_$side \$&source_${tag}_$side\"" \
                "echo \"param s1_pedestal_mv_${tag}_$side \$&pedestal\""
        }
    }
    foreach {bit k} {3 2 2 3 1 4 0 5} {
        lappend measures "let step_a = 1e3 * (xa_$k - xa_[expr {$k + 1}])" \
            "let step_b = 1e3 * (xb_[expr {$k + 1}] - xb_$k)" \
            "echo \"param coarse_step_mv_h$bit \$&step_a\"" \
            "echo \"param coarse_step_mv_l$bit \$&step_b\""
    }
    # fine: Y before each firing and the latch states at the end of each frame, for the bench's
    # Tcl to take each step's size and direction
    foreach {tag base} [list a $frame_a b $frame_b] {
        foreach k {7 8 9 10 11} {
            lappend measures "let shown = 1e3 * y${tag}_$k" "echo \"param fine_y_mv_${tag}_$k \$&shown\""
        }
        set t_end [num [expr {$base + 11.9 * $period}]]
        foreach bit {3 2 1 0} {
            lappend measures "meas tran high find v(bhf$bit) at=$t_end" \
                "meas tran low find v(blf$bit) at=$t_end" \
                "let state = (high gt [expr {$vdd / 2}]) - (low gt [expr {$vdd / 2}])" \
                "echo \"param fine_set_${tag}_$bit \$&state\""
        }
    }
    lappend measures "let x_a = 1e3 * xa_6" "let x_b = 1e3 * xb_6" \
        "let y_a = 1e3 * ya_7" "let y_b = 1e3 * yb_7" \
        "echo \"param transfer_x_mv_a \$&x_a\"" "echo \"param transfer_x_mv_b \$&x_b\"" \
        "echo \"param transfer_y_mv_a \$&y_a\"" "echo \"param transfer_y_mv_b \$&y_b\""

    set persistent {area_p area_n charge_p charge_n tau_p tau_n cap_p cap_n cap_x pedestal
        step_a step_b x_a x_b y_a y_b shown high low state}
    foreach tag {a b} {
        foreach k {2 3 4 5 6} { lappend persistent x${tag}_$k }
        foreach k {7 8 9 10 11} { lappend persistent y${tag}_$k }
        foreach side {p n} { lappend persistent held_${tag}_$side source_${tag}_$side }
    }

    return [join [list \
        "* supplies and references as the converter bench has them" \
        "vdda vdda 0 {vdd}" \
        "vrefs vrefs 0 {vref}" "rref vrefs vref 10" "cref vref 0 1n" \
        "vtrims vtrims 0 {vtrim}" "rtrim vtrims vtrim 10" \
        "* input through 200 ohm" \
        "vinp_src inp_src 0 [pwl [expr {$vcm - 0.4}] $stair_p $edge]" \
        "vinn_src inn_src 0 [pwl [expr {$vcm + 0.4}] $stair_n $edge]" \
        "rinp inp_src vinp 200" "rinn inn_src vinn 200" \
        "* controller outputs. CLK runs only through the fine phases, and is low elsewhere: a latch" \
        "* then sets on its select and decision alone, and the run saves a step cut at each edge" \
        "vclk clk 0 [pwl 0 $clock $edge]" \
        "venf enf 0 [pwl 0 $enable_f $edge]" \
        "vsmp sample 0 [pwl 0 $sample $edge]" \
        "vxfr xfer 0 [pwl 0 $xfer $edge]" \
        "vrstc rstc 0 [pwl $on $reset_c $edge]" \
        "vrstf rstf 0 [pwl $on $reset_f $edge]" \
        "ven en 0 0" "vcal cal 0 0" \
        "vt4 t4 0 {vdd}" "vt3 t3 0 0" "vt2 t2 0 0" "vt1 t1 0 0" "vt0 t0 0 0" \
        {*}$sources \
        "* the blocks as the assembly connects them" \
        "xs1p vinp xp sample vdda 0 bootsw_s" "xs1n vinn xn sample vdda 0 bootsw_s" \
        "xs2p xp yp xfer vdda 0 bootsw_t" "xs2n xn yn xfer vdda 0 bootsw_t" \
        "xcdc xp xn dpc dnc clk selc3 selc2 selc1 selc0 rstc bhc3 bhc2 bhc1 bhc0 blc3 blc2 blc1 blc0 vref vdda 0 cdac_c" \
        "xcdf yp yn outfp outfn clk self3 self2 self1 self0 rstf bhf3 bhf2 bhf1 bhf0 blf3 blf2 blf1 blf0 vref vdda 0 cdac_f" \
        "xkc xp xn clk en outcp outcn cdec vdda 0 cmp_c" \
        "xkf yp yn clk enf cal t4 t3 t2 t1 t0 outfp outfn fdec vtrim vdda 0 fcmp" \
        "coutcp outcp 0 100f" "coutcn outcn 0 100f" "cw_outfp outfp 0 6f" "cw_outfn outfn 0 6f" \
        "ccdec cdec 0 10f" "cfdec fdec 0 10f" \
        "* estimated wire loads, as in the assembly" \
        "cw_xp xp 0 15f" "cw_xn xn 0 15f" "cw_yp yp 0 4f" "cw_yn yn 0 4f" \
        ".control" \
        {*}[lmap name $persistent {format "let %s = 0" $name}] \
        "save v(xp) v(xn) v(yp) v(yn) v(inp_src) v(inn_src) i(vinp_src) i(vinn_src)" \
        "save v(bhf3) v(bhf2) v(bhf1) v(bhf0) v(blf3) v(blf2) v(blf1) v(blf0)" \
        "tran 50p [num $stop] 0 200p" \
        "let lag_p = v(inp_src) - v(xp)" "let lag_n = v(xn) - v(inn_src)" \
        "let xd = v(xp) - v(xn)" "let yd = v(yp) - v(yn)" \
        {*}$measures \
        "echo \"done arrays\"" \
        ".endc"] \n]
}

# ---- comparators --------------------------------------------------------------------------

# One firing at vtry from a settled state: CLK falls 0.2 ns in and the run stops once an output
# rises; the decision is OUTP high at the end
proc model_blocks::trial {} {
    set vhalf [expr {[need SIGNOFF_VDD] / 2.0}]
    set stop [num [expr {0.2e-9 + 0.5 / [need SIGNOFF_FCLK]}]]
    return [list \
        "alter vdiff dc = \$&vtry" \
        "stop when v(outp) > $vhalf" "stop when v(outn) > $vhalf" \
        "tran 20p $stop 0 50p" \
        "if length(time) lt 3" "delete all" "tran 20p $stop 0 50p" "end" \
        "let dtry = v(outp)\[length(v(outp)) - 1\] gt $vhalf" \
        "delete all" "destroy all"]
}

# Trip point bisected in [lo, hi] to (hi - lo) / 2^steps; a result against either end of the
# bracket means the trip point lies outside it, and is reported
proc model_blocks::bisect {name lo hi steps} {
    return [list "let lo = $lo" "let hi = $hi" "let start_lo = lo" "let start_hi = hi" \
        "let resolution = 1.5 * (hi - lo) / 2^$steps" \
        "repeat $steps" "let vtry = (lo + hi) / 2" {*}[trial] \
        "if dtry gt 0.5" "let hi = vtry" "else" "let lo = vtry" "end" "end" \
        "if (hi - start_lo lt resolution) | (start_hi - lo lt resolution)" \
        "echo \"bracket $name: the trip point lies outside \$&start_lo to \$&start_hi\"" "end" \
        "let $name = (lo + hi) / 2" "let shown = 1e3 * $name" "echo \"param ${name}_mv \$&shown\""]
}

# CLK falling to the output that rises, from a settled state, run to the next precharge edge;
# an output that never reaches half supply leaves -1
proc model_blocks::decision_time {name center offset} {
    set vhalf [expr {[need SIGNOFF_VDD] / 2.0}]
    set stop [num [expr {0.25e-9 + 0.5 / [need SIGNOFF_FCLK]}]]
    return [list "let vtry = $center + $offset" "alter vdiff dc = \$&vtry" "tran 5p $stop 0 10p" \
        "let $name = -1" \
        "if vecmax(v(outp)) gt $vhalf" "meas tran crossing when v(outp) = $vhalf rise = 1" \
        "let $name = 1e9 * (crossing - 0.25e-9)" "end" \
        "echo \"param $name \$&$name\"" "destroy all"]
}

proc model_blocks::set_code {code} {
    set vdd [need SIGNOFF_VDD]
    set out {}
    foreach bit {4 3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        lappend out "alter @vt$bit\[pwl\] = \[ 0 $level 1 $level 2 $level \]"
    }
    return $out
}

# fcmp in the fine_trim fixture: trip points at trim codes 16, 0 and 31 (CAL low), and the
# decision time 1 mV and 30 uV above the code-16 trip point
proc model_blocks::fine_body {root} {
    set persistent {vtry dtry lo hi start_lo start_hi resolution shown crossing
        fine_offset fine_trip_0 fine_trip_31
        fine_t_1mv_ns fine_t_30uv_ns}
    set period [expr {1.0 / [need SIGNOFF_FCLK]}]
    set high [num [expr {0.5 * $period - 100e-12}]]
    return [join [list \
        ".include [file join $root benches fine_trim.cir]" \
        ".control" \
        {*}[lmap name $persistent {format "let %s = 0" $name}] \
        "save outp outn" \
        "alter @vcal\[pwl\] = \[ 0 0 1 0 2 0 \]" \
        "alter @vclk\[pulse\] = \[ [need SIGNOFF_VDD] 0 0.2n 100p 100p $high [num $period] \]" \
        {*}[set_code 16] {*}[bisect fine_offset -0.032 0.032 12] \
        {*}[set_code 0] {*}[bisect fine_trip_0 "fine_offset + 0.02" "fine_offset + 0.1" 10] \
        {*}[set_code 31] {*}[bisect fine_trip_31 "fine_offset - 0.1" "fine_offset - 0.02" 10] \
        {*}[set_code 16] \
        {*}[decision_time fine_t_1mv_ns fine_offset 1e-3] \
        {*}[decision_time fine_t_30uv_ns fine_offset 30e-6] \
        "echo \"done fine\"" ".endc"] \n]
}

# cmp_c as the coarse_cmp bench holds it: trip point, and the decision time 1 mV and 30 uV above it
proc model_blocks::coarse_body {} {
    set persistent {vtry dtry lo hi start_lo start_hi resolution shown crossing
        coarse_trip coarse_t_1mv_ns coarse_t_30uv_ns}
    set period [expr {1.0 / [need SIGNOFF_FCLK]}]
    set high [num [expr {0.5 * $period - 100e-12}]]
    return [join [list \
        "vvdda vdda 0 {vdd}" "vvssa vssa 0 0" \
        "vdiff vdiff 0 dc 0" "vcm vcm_set 0 dc {vcm}" \
        "bxp xp_src 0 v = v(vcm_set) + v(vdiff)/2" "bxn xn_src 0 v = v(vcm_set) - v(vdiff)/2" \
        "rxp xp_src xp 10k" "rxn xn_src xn 10k" "cxp xp 0 1p" "cxn xn 0 1p" \
        "vclk clk 0 pulse({vdd} 0 0.2n 100p 100p $high [num $period])" "ven en 0 {vdd}" \
        "xcmp xp xn clk en outp outn dec vdda vssa cmp_c" \
        "coutp outp 0 100f" "coutn outn 0 100f" "cdec dec 0 10f" \
        ".control" \
        {*}[lmap name $persistent {format "let %s = 0" $name}] \
        "save outp outn" \
        {*}[bisect coarse_trip -0.032 0.032 12] \
        {*}[decision_time coarse_t_1mv_ns coarse_trip 1e-3] \
        {*}[decision_time coarse_t_30uv_ns coarse_trip 30e-6] \
        "echo \"done coarse\"" ".endc"] \n]
}

# Input-referred noise of both comparators, estimated from .noise as the noise bench does it:
# the density at the integration nodes with the comparator held at its integration-phase bias
# (those nodes 0.3 V below VDDA through 1 H for the operating point only), over the integration
# time of one firing from precharge. fcmp's inner nets are flat in its extracted netlist.
proc model_blocks::noise_body {netlist_text} {
    set inner [expr {[string match "*xcmp_intp*" $netlist_text] ? "_" : "."}]
    set fine_intp "xkfc.xcmp${inner}intp"
    set fine_intn "xkfc.xcmp${inner}intn"
    set fine_fired_ck "xkfd.xcmp${inner}ck"
    set fine_fired_intp "xkfd.xcmp${inner}intp"
    set persistent {half low_int t_start t_end density t_int sigma}
    set out [list \
        "vdda vdda 0 {vdd}" "vtrims vtrim 0 {vtrim}" "vhigh high 0 {vdd}" "vlow low 0 0" \
        "* integrating, CLK low, EN high, CAL low, trim code 16" \
        "vinf inf 0 dc {vcm} ac 1" "vinfn infn 0 {vcm}" \
        "xkfc inf infn low high low high low low low low kfc_p kfc_n kfc_d vtrim vdda 0 fcmp" \
        "vink ink 0 dc {vcm} ac 1" "vinkn inkn 0 {vcm}" \
        "xkcc ink inkn low high kcc_p kcc_n kcc_d vdda 0 cmp_c" \
        "vhold hold 0 {vdd - 0.3}" \
        "lholdfp hold $fine_intp 1" "lholdfn hold $fine_intn 1" \
        "lholdkp hold xkcc.intp 1" "lholdkn hold xkcc.intn 1" \
        "* fired once from precharge, inputs equal" \
        "vclkd clkd 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)" "vind ind 0 {vcm}" \
        "xkfd ind ind clkd high low high low low low low kfd_p kfd_n kfd_d vtrim vdda 0 fcmp" \
        "xkcd ind ind clkd high kcd_p kcd_n kcd_d vdda 0 cmp_c" \
        "ckfcp kfc_p 0 20f" "ckfcn kfc_n 0 20f" "ckccp kcc_p 0 20f" "ckccn kcc_n 0 20f" \
        "ckfdp kfd_p 0 20f" "ckfdn kfd_n 0 20f" "ckcdp kcd_p 0 20f" "ckcdn kcd_n 0 20f" \
        ".control" \
        {*}[lmap name $persistent {format "let %s = 0" $name}] \
        "op" \
        "noise v($fine_intp, $fine_intn) vinf dec 10 1e7 1e9" \
        "noise v(xkcc.intp, xkcc.intn) vink dec 10 1e7 1e9" \
        "alter lholdfp 1e-12" "alter lholdfn 1e-12" "alter lholdkp 1e-12" "alter lholdkn 1e-12" \
        "tran 5p 2n" \
        "let half = v(vdda)\[0\] / 2" "let low_int = v(vdda)\[0\] - 0.45"]
    foreach {name plot ck intp} [list fine noise1 $fine_fired_ck $fine_fired_intp \
                                     coarse noise3 xkcd.ck xkcd.intp] {
        lappend out "meas tran t_start when v($ck) = \$&half rise = 1" \
            "meas tran t_end when v($intp) = \$&low_int fall = 1" \
            "let density = 1e9 * $plot.inoise_spectrum\[10\]" \
            "let t_int = t_end - t_start" \
            "let sigma = density * 1e-6 / sqrt(2 * t_int)" \
            "let t_int = 1e12 * t_int" \
            "echo \"param ${name}_noise_density_nv \$&density\"" \
            "echo \"param ${name}_integration_ps \$&t_int\"" \
            "echo \"param ${name}_noise_mv \$&sigma\""
    }
    lappend out "echo \"done noise\"" ".endc"
    return [join $out \n]
}

# ---- all runs -----------------------------------------------------------------------------

# Runs every block deck in the current folder and returns the model's parameters; the
# specification's full scale and the corner's temperature, clock and common mode come along
proc model_blocks::run {root} {
    set stream [open [need SIGNOFF_NETLIST]]
    set netlist_text [read $stream]
    close $stream

    write_deck arrays.sp "switches and arrays in the converter's frame" [arrays_body]
    write_deck fine.sp "fine comparator trip points and regeneration" [fine_body $root]
    write_deck coarse.sp "coarse comparator trip point and regeneration" [coarse_body]
    write_deck noise.sp "comparator noise, estimated from .noise" [noise_body $netlist_text]
    set found [dict create]
    foreach name {arrays fine coarse noise} {
        set found [dict merge $found [simulate $name]]
    }

    set params [dict create full_scale_v 1.6 temp_c [need SIGNOFF_TEMP] \
        fclk [need SIGNOFF_FCLK] vcm [need SIGNOFF_VCM]]
    dict for {key value} $found {
        switch -glob -- $key {
            fine_trip_*_mv - fine_y_mv_* - fine_set_* { }
            default { dict set params $key $value }
        }
    }
    dict for {key value} [fine_steps $found] {
        dict set params $key $value
    }
    foreach code {0 31} {
        dict set params fine_trim_mv_$code [num [expr {[dict get $found fine_trip_${code}_mv]
                                                        - [dict get $found fine_offset_mv]}]]
    }
    return $params
}

# Fine bit weights from the arrays run: bit k steps Y between the firings k cycles apart, down
# when its BH latch set and up when BL did. A direction that neither frame took gets the other
# direction's size.
proc model_blocks::fine_steps {found} {
    set steps [dict create]
    foreach {bit cycle} {3 7 2 8 1 9 0 10} {
        set sizes [dict create h {} l {}]
        foreach tag {a b} {
            set step [expr {[dict get $found fine_y_mv_${tag}_$cycle]
                            - [dict get $found fine_y_mv_${tag}_[expr {$cycle + 1}]]}]
            switch -- [expr {round([dict get $found fine_set_${tag}_$bit])}] {
                1 { dict lappend sizes h $step }
                -1 { dict lappend sizes l [expr {-$step}] }
            }
        }
        foreach direction {h l} {
            foreach size [dict get $sizes $direction] {
                if {$size <= 0} {
                    error "fine bit $bit moved Y the wrong way for its latch ([num $size] mV)"
                }
            }
        }
        if {[dict get $sizes h] eq "" && [dict get $sizes l] eq ""} {
            error "fine bit $bit set no latch in either frame"
        }
        foreach {direction other} {h l l h} {
            set sizes_here [dict get $sizes $direction]
            if {$sizes_here eq ""} {
                set sizes_here [dict get $sizes $other]
            }
            dict set steps fine_step_mv_$direction$bit \
                [num [expr {[tcl::mathop::+ {*}$sizes_here] / [llength $sizes_here]}]]
        }
    }
    return $steps
}

proc model_blocks::write_params {params path} {
    set stream [open $path w]
    dict for {key value} $params {
        puts $stream "$key $value"
    }
    close $stream
}
