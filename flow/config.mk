# ORPSA controller through the kit's stock OpenROAD flow, sky130hd (flow/run.sh sets FLOW_ROOT)
export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(FLOW_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE        = $(FLOW_ROOT)/flow/sar_ctrl.sdc

# Timed and repaired at both ends. Slow: cold, about 7 % slower than ss_100C_1v60 at 1.60 V
# (a flip-flop and four gates take 1.28 against 1.20 ns). Fast: cold at the highest supply,
# the shortest hold paths
SC_LIB                 = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
# Repair aims past zero: the flow times the core's ports from gate_analog's pin and with
# estimated wires, the bench from the port and the extracted ones
export SETUP_SLACK_MARGIN = 0.2

# Sums mapped as logic by ABC: the kit's full adders take about 1 ns a stage at ss_n40C_1v60
export ADDER_MAP_FILE :=
# ABC maps with the tt library and takes this in ps (the SDC's figure is in ns): the period
# scaled by the tt to ss_n40C_1v60 delay ratio, about 2.2
export ABC_CLOCK_PERIOD_IN_PS = 1900

# About 500 cells: a small square core with room for the repair buffers
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The RTL's latch-and-AND clock gate is the kit's integrated clock gate (dlclkp)
export SYNTH_CANONICALIZE_TCL = $(FLOW_ROOT)/flow/clock_gate.tcl

# A few hundred cells: plain global placement
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# The clock tree of clkbuf_4 and no dummy loads: with the default clkbuf_16 the tree alone
# drew about 0.7 mW at tt
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load
# CLK_ANALOG is set at the registers' leaf level after the tree (flow/post_cts.tcl), which
# then makes the timing repair that the CTS step would have made before it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl
# Two corners a session: the SDC counts the core's budgets from gate_analog's output pin
# in place of the generated clock on CLK_ANALOG (see there)
export SAR_CTRL_FLOW = 1

# Repair may change a cell's footprint, and synthesis leaves out the kit's 3- and 4-input OR
# gates of strength 1, which take 1.1-1.5 ns at ss_n40C_1v60 with three loads
override export MATCH_CELL_FOOTPRINT = 0
export DONT_USE_CELLS += sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or4_1

# One thread: this block is small, and idle threads spin on a shared machine
export NUM_CORES = 1

# The detailed router reuses the pin access that global routing found (each pass costs
# about 3 CPU-minutes here)
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
