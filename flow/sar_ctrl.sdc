# ORPSA controller, sky130hd. CLK 240 MHz, twelve cycles a frame (architecture §6).
# Times in ns, loads in pF. Edge k is the rising edge of cycle k; k.5 the falling edge after it.
#
# The analog core takes its clock from CLK_ANALOG, a leaf of our own tree (sar_ctrl.sv), so
# its control outputs and the decisions it sends back count from that pin: the tree's
# latency, 1.8 ns at the slow corner, is common to both ends.
current_design sar_ctrl

set clk_period 4.1667
create_clock -name clk -period $clk_period [get_ports clk]
# the chip's clock: 100 ps edges (ports of the IP); 50 ps of jitter held against setup
set_input_transition 0.1 [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]

# The forwarded clock of the analog core: CLK through the tree and the open clock gate
# gate_analog, whose output drives the port CLK_ANALOG (flow/post_cts.tcl). Timed one corner
# a session (flow/sta.tcl, flow/power.tcl), it is a generated clock on the port, whose
# latency is the path from CLK once the clocks are propagated. The flow's own sessions hold
# the slow and fast corners together, where OpenSTA gives a generated clock the other
# corner's latency (at the slow corner the fast one's 0.6 ns, at the fast corner the slow
# one's 1.9 ns); its repair then counts the same budgets from the clock at the gate's output
# pin (SAR_CTRL_FLOW, flow/config.mk), which drives the port. At the outputs that reference
# takes the late latency for setup and the early one for hold, where the generated clock
# takes the early and the late: 5 % of about 1.7 ns either way at the slow corner, 0.17 ns
# between them. The flow's output budgets are tighter by late_core (setup) and early_core
# (hold) for it; at the inputs both take the same.
if {[info exists ::env(SAR_CTRL_FLOW)] && $::env(SAR_CTRL_FLOW)} {
    set core_clock clk
    set from_core [list -clock clk -reference_pin [get_pins gate_analog.cell/GCLK]]
    set late_core 0.2
    set early_core 0.1
} else {
    create_generated_clock -name clk_analog -source [get_ports clk] -divide_by 1 \
        [get_ports clk_analog]
    set_clock_uncertainty -setup 0.05 [get_clocks clk_analog]
    set core_clock clk_analog
    set from_core [list -clock clk_analog]
    set late_core 0
    set early_core 0
}

# 5 % on every cell and net delay, early and late, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads at the analog blocks. Each analog output leaves through an inverter
# of about inv_2 strength; each control output drives both halves' input inverters
# (about 5 fF) and about 150 um of wire to the analog core (about 25 fF); CLK_ANALOG the
# core's clock inputs and wire, held to the same 30 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.03 [all_outputs]

# Outputs: each settles at most 1.5 ns after the CLK_ANALOG edge that launches it (R6).
# The analog controls, because the core switches on that clock. DOUT, DVALID, CAL_DONE
# and TRIM_OUT go to the chip's logic, which reads them with CLK_ANALOG or with a tree
# balanced to that pin's latency, as to a hard block's insertion delay: counted from CLK
# at the pin they would carry the tree's latency inside their budget
set out_budget 1.5
set analog_controls [get_ports {sample xfer enc enf cal rst_coarse rst_fine sel_coarse[*]
                                sel_fine[*] trim[*]}]
set chip_outputs [get_ports {dout[*] dvalid cal_done trim_out[*]}]
set_output_delay {*}$from_core -max [expr {$clk_period - $out_budget + $late_core}] \
    [concat $analog_controls $chip_outputs]
set_output_delay {*}$from_core -min [expr {0 - $early_core}] [concat $analog_controls $chip_outputs]
# The array resets leave no earlier than 0.3 ns after their edge, so the bit latches that
# they clear hold past the edge that reads them (below)
set_output_delay {*}$from_core -min [expr {-0.3 - $early_core}] [get_ports {rst_coarse rst_fine}]
# XFER rises on a rising edge and opens on the falling edge 6.5: one bound for each edge
set_output_delay {*}$from_core -clock_fall -add_delay \
    -max [expr {$clk_period - $out_budget + $late_core}] [get_ports xfer]
set_output_delay {*}$from_core -clock_fall -add_delay -min [expr {0 - $early_core}] \
    [get_ports xfer]
# each XFER edge is judged from its own clock edge, never from the other half cycle
set_false_path -rise_from [get_clocks clk] -fall_to [get_clocks $core_clock] \
    -through [get_ports xfer]
set_false_path -fall_from [get_clocks clk] -rise_to [get_clocks $core_clock] \
    -through [get_ports xfer]

# Bit latches of the CDACs (COARSE_HIGH/LOW, FINE_HIGH/LOW): set by the decision of a
# firing on a falling edge, at most 1.2 ns (comparator CLK-bar to latch output, 1 mV,
# ss_cold) plus 0.4 ns (decision to bit set) after it (§8 Timing), on the core's clock
set bit_latches [get_ports {coarse_high[*] coarse_low[*] fine_high[*] fine_low[*]}]
set_input_delay {*}$from_core -clock_fall -max 1.6 $bit_latches
# They are read 1.5 cycles after the last firing that sets them: coarse bits (firings
# 2.5-5.5) at edge 7, fine bits (7.5-10.5) at edge 12, where the capture groups' gated
# clocks pulse (sar_ctrl.sv: coarse_enable, fine_enable)
set_multicycle_path -setup 2 -from $bit_latches
# The next change is the array's reset: RST_COARSE at edge 8 after the read at 7, RST_FINE
# at edge 12 with the read at 12, no earlier than 0.3 ns after that edge (above). Counted
# from the falling edge before the read: half a period plus 0.3 ns
set_input_delay {*}$from_core -clock_fall -min [expr {$clk_period / 2 + 0.3}] $bit_latches

# FINE_DECISION: the fine comparator's SR latch, at most 1.2 ns after the CLK_ANALOG
# falling edge that fires it (§8 Timing); registered at the next rising edge (votes at
# 8-12, the fifth bit at 12, which picks TRIM at edge 1). The latch holds its decision
# until the next firing.
set_input_delay {*}$from_core -clock_fall -max 1.2 [get_ports fine_decision]
set_input_delay {*}$from_core -clock_fall -min 0 [get_ports fine_decision]

# RST_N asserts asynchronously and is released through the two-flop synchroniser;
# TRIM_FORCE has its own synchroniser; TRIM_IN is read only while TRIM_FORCE is high, and
# TRIM is loaded again at the end of every such frame, so a change settles one frame
# later. No hold; a bound of one period from the pin keeps their wires short
set async_inputs [get_ports {rst_n trim_force trim_in[*]}]
set_input_delay -clock clk 0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs $clk_period
set_false_path -hold -from $async_inputs
