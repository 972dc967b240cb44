# After the clock tree (ORFS POST_CTS_TCL): CLK_ANALOG at the registers' leaf level, then
# the timing repair that the flow skips in its CTS step (SKIP_CTS_REPAIR_TIMING).
#
# TritonCTS takes gate_analog, whose output drives only a port, for a sink of zero insertion
# delay, and pads its clock pin to the registers' own arrival with delay buffers; the
# gate's delay and the port buffer (a delay cell from buffer_ports) then put CLK_ANALOG
# about 1.4 ns after the registers at ss_n40C_1v60. Here the gate takes its clock from the
# net that feeds a register leaf buffer, and drives the port itself, so it stands in for a
# leaf buffer: CLK_ANALOG and the registers' clock pins are one level below the same net.

set block [ord::get_db_block]
set db [ord::get_db]

proc post_cts_fail {message} {
    error "post_cts: $message"
}

# The instance driving a net (none for a port)
proc net_driver {net} {
    set driver [$net getFirstOutput]
    if {$driver eq "NULL" || $driver eq ""} { return "" }
    return [$driver getInst]
}

proc is_register {inst} {
    return [regexp {__(df|edf|sdf)} [[$inst getMaster] getName]]
}

proc input_iterm {inst} {
    foreach iterm [$inst getITerms] {
        if {[$iterm isInputSignal] && [$iterm getNet] ne "NULL"} { return $iterm }
    }
    return ""
}

# Loads left on a net (instance pins and ports)
proc net_loads {net} {
    set loads 0
    foreach iterm [$net getITerms] {
        if {[$iterm isInputSignal]} { incr loads }
    }
    return [expr {$loads + [llength [$net getBTerms]]}]
}

set gate [$block findInst gate_analog.cell]
if {$gate eq "NULL"} { post_cts_fail "no gate_analog.cell" }
set gate_clk [$gate findITerm CLK]
set gate_out [$gate findITerm GCLK]

# A register that launches an analog control: walk back from the port SAMPLE through its
# buffers
set net [[$block findBTerm sample] getNet]
set reg [net_driver $net]
while {$reg ne "" && ![is_register $reg]} {
    set reg [net_driver [[input_iterm $reg] getNet]]
}
if {$reg eq ""} { post_cts_fail "no register behind SAMPLE" }
set leaf [net_driver [[$reg findITerm CLK] getNet]]
if {$leaf eq "" || ![string match *clkbuf* [[$leaf getMaster] getName]]} {
    post_cts_fail "SAMPLE's register has no clock buffer above it"
}
set target [[input_iterm $leaf] getNet]

# Take the gate's clock from there, and drop the delay buffers that fed it alone
set old [$gate_clk getNet]
$gate_clk disconnect
$gate_clk connect $target
set dropped 0
while {[net_loads $old] == 0} {
    set buffer [net_driver $old]
    if {$buffer eq "" || ![string match *clkbuf* [[$buffer getMaster] getName]]} break
    set upstream [[input_iterm $buffer] getNet]
    odb::dbInst_destroy $buffer
    odb::dbNet_destroy $old
    incr dropped
    set old $upstream
}

# Below the gate: the port and DECISION_Q's register, behind whatever buffers CTS and
# buffer_ports put there (a port buffer, padding, a tree for one sink). The gate, sized
# for the 30 fF load, drives them on one net, so the comparator's decision is registered
# on CLK_ANALOG's own wire.
set sinks {}
set nets {}
set buffers {}
set pending [list [$gate_out getNet]]
while {[llength $pending] > 0} {
    set net [lindex $pending 0]
    set pending [lrange $pending 1 end]
    lappend nets $net
    foreach iterm [$net getITerms] {
        if {![$iterm isInputSignal]} continue
        set inst [$iterm getInst]
        if {[regexp {__(clkbuf|buf|clkdlybuf|dlygate)} [[$inst getMaster] getName]]} {
            lappend buffers $inst
            foreach out [$inst getITerms] {
                if {[$out isOutputSignal] && [$out getNet] ne "NULL"} { lappend pending [$out getNet] }
            }
        } else {
            lappend sinks $iterm
        }
    }
}
set port_net [[$block findBTerm clk_analog] getNet]
if {[lsearch -exact $nets $port_net] < 0} { post_cts_fail "clk_analog is not below gate_analog" }
foreach buffer $buffers { odb::dbInst_destroy $buffer }
foreach iterm [concat [list $gate_out] $sinks] {
    $iterm disconnect
    $iterm connect $port_net
}
foreach net $nets {
    if {$net ne $port_net} { odb::dbNet_destroy $net }
}
$port_net setSigType CLOCK
$gate swapMaster [$db findMaster sky130_fd_sc_hd__dlclkp_4]
set names {}
foreach iterm $sinks { lappend names [[$iterm getInst] getName]/[[$iterm getMTerm] getName] }
puts "post_cts: gate_analog.cell clocked from [$target getName] beside [$leaf getName]\
      ($dropped delay buffers removed); as dlclkp_4 it drives clk_analog and\
      [join $names {, }] ([llength $buffers] buffers removed)"

# The repair that cts.tcl skipped, on the final tree
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
