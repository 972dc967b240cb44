# Controller power at tt_025C_1v80 (OpenSTA): the routed netlist and its parasitics, with the
# activity of the simulated 20 MS/s run (VCD of the RTL). Ports, registers and clock-gate
# enables take their activity from the VCD; OpenSTA carries it through the logic and the
# gated clocks. Prints controller_mw and its split.
set results $::env(RESULTS)
set vcd $::env(VCD)
set scope ctrl_power_tb/dut
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_ROOT)/flow/sar_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set period [expr {[get_property [get_clocks clk] period] * 1e-9}]

# Toggles and time high of every bit in the VCD, over the dumped window
proc vcd_activity {file scope} {
    set f [open $file]
    set path {}
    set vars {}
    while {[gets $f line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            {$scope} { lappend path [lindex $words 2] }
            {$upscope} { set path [lrange $path 0 end-1] }
            {$var} {
                lassign $words - - width id name range
                set msb [expr {$width - 1}]
                if {[regexp {^\[(\d+):(\d+)\]$} $range -> m l]} { set msb $m }
                dict lappend vars $id [list [join [concat $path $name] /] $width $msb]
            }
            {$enddefinitions} break
        }
    }
    set now 0
    set start -1
    set value {}
    set since {}
    set stats {}
    while {[gets $f line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "\$"} {
            if {$line eq {$dumpoff}} break
            continue
        }
        switch -- [string index $line 0] {
            "#" {
                set now [string range $line 1 end]
                if {$start < 0} { set start $now }
                continue
            }
            b - B { lassign [split [string range $line 1 end]] bits id }
            default { set bits [string index $line 0]; set id [string range $line 1 end] }
        }
        if {![dict exists $vars $id]} continue
        set width [lindex [dict get $vars $id] 0 1]
        set bits [string range [string repeat [expr {[string index $bits 0] in {x z X Z} ? [string index $bits 0] : 0}] $width]$bits end-[expr {$width - 1}] end]
        for {set k 0} {$k < $width} {incr k} {
            set new [string index $bits end-$k]
            set key $id,$k
            set old [expr {[dict exists $value $key] ? [dict get $value $key] : "x"}]
            if {$new eq $old} continue
            lassign [expr {[dict exists $stats $key] ? [dict get $stats $key] : {0 0}}] toggles high
            if {$old eq "1"} { set high [expr {$high + $now - [dict get $since $key]}] }
            if {$old in {0 1} && $new in {0 1}} { incr toggles }
            dict set stats $key [list $toggles $high]
            dict set value $key $new
            dict set since $key $now
        }
    }
    close $f
    set window [expr {double($now - $start)}]
    set result {}
    dict for {id names} $vars {
        foreach entry $names {
            lassign $entry name width msb
            for {set k 0} {$k < $width} {incr k} {
                set key $id,$k
                lassign [expr {[dict exists $stats $key] ? [dict get $stats $key] : {0 0}}] toggles high
                if {[dict exists $value $key] && [dict get $value $key] eq "1"} {
                    set high [expr {$high + $now - [dict get $since $key]}]
                }
                set bit [expr {$width > 1 ? "$name\[[expr {$msb - $width + 1 + $k}]\]" : $name}]
                dict set result $bit [list $toggles [expr {$high / $window}]]
            }
        }
    }
    return [list $window $result]
}

lassign [vcd_activity $vcd $scope] window bits
set window_s [expr {$window * 1e-12}]
puts [format "VCD window: %.1f ns, %d clock periods" [expr {$window * 1e-3}] \
          [expr {round($window_s / $period)}]]
# Toggles a ns: OpenSTA turns -activity into a density with the shortest clock period,
# which the generated clock CLK_ANALOG leaves at zero until timing is updated
proc activity {bits name} {
    upvar window_s window_s
    lassign [dict get $bits $name] toggles duty
    return [list -density [expr {max($toggles / ($window_s * 1e9), 0.0)}] -duty $duty]
}

# Inputs but the clock
set annotated 0
foreach port [all_inputs -no_clocks] {
    set name $scope/[get_name $port]
    if {[dict exists $bits $name]} {
        set_power_activity -input_ports $port {*}[activity $bits $name]
        incr annotated
    }
}
# Register outputs, by the RTL name that synthesis keeps in each register's name, or else
# in the net it drives (the frame register, which synthesis recodes one-hot)
set unnamed {}
foreach inst [get_cells *] {
    set cell [get_property $inst ref_name]
    if {![regexp {__(dfrtp|dfrtn|dfstp|dfxtp|dfrbp|dfbbp|edfxtp)_} $cell]} continue
    set name [get_name $inst]
    regsub {\$_.*$} $name {} rtl
    set q [get_pins -of_objects $inst -filter "direction == output"]
    if {![dict exists $bits $scope/$rtl]} {
        set rtl [get_name [get_nets -of_objects $q]]
    }
    if {![dict exists $bits $scope/$rtl]} { lappend unnamed $name; continue }
    set_power_activity -pins $q {*}[activity $bits $scope/$rtl]
    incr annotated
}
# Clock gates: their enables, and the gated clocks' own pulses
set gates {gate_search gate_coarse gate_fine gate_dout gate_trim_out gate_analog}
foreach gate $gates {
    set_power_activity -pins [get_pins $gate.cell/GATE] {*}[activity $bits $scope/$gate/enable]
    set_power_activity -pins [get_pins $gate.cell/GCLK] {*}[activity $bits $scope/$gate/gated_clk]
    incr annotated 2
}
puts "pins annotated from the VCD: $annotated; registers left to OpenSTA: [llength $unnamed] $unnamed"
foreach gate $gates {
    lassign [get_property [get_pins $gate.cell/GCLK] activity] density duty origin
    puts [format "%s: %.3f clock pulses a period (%s)" $gate [expr {$density * $period / 2}] $origin]
}

report_power -digits 5

# Split: the clock tree (its buffers and gates), registers, the rest
set sums {clock 0.0 registers 0.0 logic 0.0}
set ranked {}
foreach inst [get_cells *] {
    set cell [get_property $inst ref_name]
    set total [lindex [sta::instance_power $inst [sta::cmd_scene]] 3]
    lappend ranked [list $total [get_name $inst] $cell]
    if {[regexp {__(clkbuf|clkinv|clkdlybuf|dlclkp)} $cell] || [string match clkbuf_* [get_name $inst]]} {
        dict set sums clock [expr {[dict get $sums clock] + $total}]
    } elseif {[regexp {__(df|dl|edf|sdf)} $cell]} {
        dict set sums registers [expr {[dict get $sums registers] + $total}]
    } else {
        dict set sums logic [expr {[dict get $sums logic] + $total}]
    }
}
puts "highest instances (uW):"
foreach entry [lrange [lsort -real -decreasing -index 0 $ranked] 0 24] {
    lassign $entry power name cell
    puts [format "  %7.2f  %-32s %s" [expr {$power * 1e6}] $name $cell]
}
set total [expr {[dict get $sums clock] + [dict get $sums registers] + [dict get $sums logic]}]
puts [format "controller_mw = %.4f" [expr {$total * 1e3}]]
puts [format "clock_tree_mw = %.4f" [expr {[dict get $sums clock] * 1e3}]]
puts [format "registers_mw = %.4f" [expr {[dict get $sums registers] * 1e3}]]
puts [format "logic_mw = %.4f" [expr {[dict get $sums logic] * 1e3}]]
