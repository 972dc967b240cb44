# Design failures

Each entry is a failure met while designing the first cut, with its cause and the fix. Figures are
from schematic runs at the corner named.

## Comparators and trim

**Decision tied to the SR latch state.** With the NAND SR latch on the StrongARM's own nodes, a
1 mV input decided the wrong way, because the NAND input load depended on the latch state. The
latch is now fed from the output buffers.

**cmp_c too slow.** One output inverter gave 1.55 ns from CLK falling to OUTP at ss_cold with 1 mV
in, against 1.2 ns. Three skewed inverters bring it to 0.93 ns.

**Trim step out of range.** With the aux pair on the main tail, gm_aux/gm_main moved from 0.64 to
1.05 over corners and the steps were 5-8 mV. An LVT pair narrowed the spread, but the trim curve
bent, with the local step at code 31 1.6 times that at code 0 at ss_cold, so the residual could
reach 3.95 mV. The aux pair now has its own tail switch, and the trim is nearly linear with average
steps of 3.2-3.9 mV.

**Aux gates settled slowly at 10 uA.** The string and the tree on its taps (about 1.4 pF) recovered
with a 23 ns time constant, and a 0-to-31 code jump left 2.3 mV input-referred at the first firing.
The string now draws 30 uA, and the error is at most 0.07 mV.

**Trip-point bench faults.** A search that widened its bracket dropped the end it had tested and
left a 0.94 mV bracket at ss_cold, which `scripts/offset.tcl` rejects. The widened search now keeps
that end. Vectors created after an analysis vanished with `destroy all`, so they are now created
before the first analysis. `alterparam` with `reset` cost 0.36 s a trial, so the benches now alter
the sources directly.

## Switches and DACs

**VREF drivers too weak at ss_cold.** PMOS-only drivers were slew-limited at about 45 uA into the
bottom plate, which left a 7.9 mV coarse settling error and a step 3 % high. An NMOS pull-up assist
and 1.5 times wider PMOS bring the error to 0.09 mV.

**Boot bottom plate below ground.** With the plate floating at turn-on it went to -0.67 V, which put
MK1's gate 0.68 V beyond VDDA above its terminals. Non-overlapping ON/OFF, MCB released three gate
delays after ON, and a 4 um MCB fix it.

**Delayed gate drive bled boot charge.** Delaying MK1 and MPU behind the bottom-plate switch let
charge escape through MCT, and Ron rose 20 %. Reverted.

**S2 boot capacitor too small.** At 170 fF the transfer error was 0.67 mV; it is now 300 fF.

**Wrong capacitor count.** The unit capacitance was first sized at 25U, forgetting that the coarse
array holds 15 C_uc and the sixteenth is the dummy. C_uc stays 24U, and the dummy absorbs Cp_X in
whole units.

**Both set latches of a bit on a metastable decision.** A first lockout took only the other latch's
inverted output into each set gate (NAND4 on QLB and QHB). When DP and DN rose within about 0.1 ns of
each other at ss_cold, both latches still set: each commits two gates before the other's lockout input
falls. Each set gate now also waits for the other comparator output to be low, through a NOR with the
other latch's buffered output (AH = NOR(DN, BL)). AH falls one gate after DN, ahead of DPI (two gates
after DP), so with both outputs high neither latch sets until one output falls, and a bit never holds
both. The decision-to-BH3 delay grew by 5 ps, to 0.498 ns at ss_cold.

**Bench start-up.** Random latch states at the operating point pulled VREF down by 13 mV, which
recovered over the pin's 10 ns time constant and showed as a 0.84 mV drift. The cdac bench now holds
RST high from time zero.

## Controller and converter

**d_cosim image path lowered.** ngspice 45 lowers the case of d_cosim's `sim_args`, so a project
path with capitals is not found, the controller's outputs stay at 0 with warnings only, and some
runs hang. The sign-off tool links the image into each run folder under a lower-case name, and
`tests/cosim.test` does the same.

**One transient a process.** A second `tran` or `reset` in one ngspice process leaves the Icarus
image finished and every controller output at 0. Each converter deck runs one transient.

**DOUT one edge later.** The fifth fine decision settles about 0.9 ns before edge 0 at the slow
corner, which leaves no time for the merge. DOUT and DVALID now change at edge 1.

**Convert bench over its CPU cap.** The first convert deck (20 ps step, reltol 1e-4) had not finished
900 ns of simulated time in 15 minutes. KLU, reltol 1e-3 and a 500 ps maximum step bring a typical run
to 9-15 minutes in CI with every core busy, still above the plan's 5 minutes.

**CI over its CPU aim (second attempt).** CI took 227 CPU-minutes against 180, nine converter runs
of about 14.5 minutes being 130 of them. A run is about 23,000 time points (50 a cycle in idle
cycles, 145 in conversion cycles), 3.7 iterations each, over 922 transistors, and three quarters
of its time is device evaluation. On a 150 ns slice of the ss_cold run: a larger maximum step,
larger trtol, itl4 = 40 and Gear integration gained nothing or lost; device bypass took 24 % off;
a 0.1 pC charge tolerance took 42 % off, but on the whole run at tt it read code 58 as 57 where
the run without it read every code exactly (both at reltol 1e-3). Bypass without KLU moved the
cdac bench's MSB step by 2.7 %. The same study showed that
the convert deck's reltol of 1e-3 moved the sampled gain by 0.15 %. Fix, for accuracy rather
than time: the convert and power decks now use reltol 1e-4 with the charge tolerance and KLU,
which read the same codes as the old setting at tt and ff_hot and cost 14 % more (958 against
839 s at tt); bypass, which would have paid for that, stays off, since the model's arrays run
showed it losing charge on nodes held only by capacitance ("Charge lost with bypass" below). The
cdac bench takes KLU (0.7 of its time, figures unchanged) and the power bench three frames in
place of five. The CPU aim is still missed.

**CI over its CPU aim (third attempt).** The CI run of 3ceb9b5 took 361 CPU-minutes against 180,
thirteen converter-length runs (convert 9, agreement 4) of 15-21 minutes being about 250 of them.
A study on a 150 ns slice of its tt convert run (101 s, 3,084 time points, 566 rejected, 11,569
iterations): reltol 3e-4, trtol 14, itl4 20 and 50 and delmin 1 ps gave the same counts to the
point, because with the 0.1 pC charge tolerance the truncation error never limits the step; the
steps are set by breakpoints (source and bridge edges) and by the bridges' threshold events, and
after each breakpoint the step starts again near 0.4-1.2 ps and doubles, about seven points to get
back to 100 ps. minbreak 1 ps and 5 ps took 5-6 % off, vntol 1e-5 with abstol 1e-10 5 %, Gear
integration added 18 % and a 200 ps step limit 8 %. Device evaluation is three quarters of the
time, over 922 transistors, 243 of them the extracted fcmp (one device a drawn finger). Eight
copies run side by side cost what one costs alone (36-37 s against 35 s on a 60 ns slice), so the
CPU sum does not depend on CI's parallelism. With the rows as they stand (ten converter-length
runs locked, three own) the aim is out of reach on this simulator; it stays open with its best
figure, 361 CPU-minutes.

**Last sample read as a missing strobe.** The convert run stops while an eleventh frame samples, and
the code-error script at first failed on that sample. A last sample that the run cuts off is now
no conversion, and a missing strobe anywhere else still fails.

**Noise bench bias.** The balanced operating point of the fine comparator put the integration nodes
near 7 mV with the input pair in triode, which read the input-referred density about 40 times too
high. The noise bench holds those nodes 0.3 V below VDDA through 1 H for the operating point only.

**Controller too slow at ss_n40C_1v60.** The first routed controller missed setup by 2.8 ns at
the flow's slow corner (ss_n40C_1v60, 5 % derate). The merge of the seventeen latch bits into DOUT
had the one cycle from edge 0 to edge 1 and took 6.6 ns through the kit's full adders (about 1 ns a
stage); the outputs were decoded from the next frame and cycle through the incrementer, nine to ten
gates; each fine decision was counted in the half cycle after its firing; set flip-flops took 1.3 ns
from clock to output. The merge now runs in three steps (C - 1 at edge 7 from the coarse latches,
8(C - 1) + F at edge 0 from the fine latches, the clip with the fifth decision at edge 1), the
outputs are decoded from the present cycle, each decision is registered at the edge after it and
counted a cycle later, the fifth decision only chooses between two trims made ready before it (in
a module that synthesis keeps, so the choice is the last gate), the trim bit under test is one-hot,
registers reset to zero, and the flow leaves out the 1x OR3 and OR4 (1.1-1.5 ns). Every
register-to-register path meets at both corners; the controller's testbench gives the same output
trace after reset as before, and the synthesized netlists of both versions agree on it.

**Clock tree power.** With the stock tree of clkbuf_16 and a dummy load, the tree took 0.74 mW of
the controller's 1.42 mW at tt. A tree of clkbuf_4 with no dummy load takes 0.31 mW.

**Outputs late against CLK at the pin (closed).** The comparators and CDAC drivers took CLK from the
pin, and the analog benches give the controller's outputs 1.5 ns after that edge (R6). The
controller's tree put its registers 1.2-1.4 ns after the pin at ss_n40C_1v60, and clock-to-output
with the port buffer added 1.1-1.4 ns, so the outputs settled 2.5-3.0 ns after their edge
(setup -1.538 ns). Over PVT the pin-to-output delay spans about 0.8-3.0 ns, wider than the
[0, 1.5] ns window, so no tuning of a pin-referenced tree could meet it. Fix: the analog core
takes its clock from the controller, CLK_ANALOG, CLK through the tree and an always-open clock
gate (`gate_analog`) at the registers' leaf level, and the SDC counts the core's outputs and
inputs from a generated clock on that port. Getting there took five more steps:
1. TritonCTS takes a clock gate whose output drives only a port for a sink of zero insertion
   delay and pads its clock pin to the registers' arrival (seven clkbuf_4), and buffer_ports put a
   delay cell (clkdlybuf4s15_1, 0.74 ns) on the port: CLK_ANALOG came 1.4 ns after the registers
   (setup -1.889 ns, hold -1.021 ns). `flow/post_cts.tcl` now clocks the gate from the net above a
   register leaf buffer, removes the padding and the port buffer, and sizes the gate as dlclkp_4.
2. In the flow's own sessions, which hold the slow and fast corners together, OpenSTA gave the
   generated clock the other corner's latency (0.6 ns at the slow corner, 1.9 ns at the fast one);
   the repair chased false misses on every output and resized 264 cells. The flow counts the same
   budgets from the gate's output pin (`SAR_CTRL_FLOW`), 0.2 ns tighter for setup and 0.1 ns for
   hold, since that reference takes the late latency where the generated clock takes the early one.
3. FINE_DECISION has half a period from the core's falling edge, less the tree's duty-cycle
   distortion (the falling edge arrives 0.3-0.4 ns later than the rising one at ss_n40C_1v60).
   Captured in the gated groups, 0.2-0.5 ns ahead of CLK_ANALOG, it missed by 0.38 ns. DECISION_Q is
   now one register on CLK_ANALOG's own net, in place of the search group's and the fine group's.
4. The fifth decision, 1.2 ns after 11.5, cannot pass the selection into TRIM by edge 0: it is
   registered at edge 0 and TRIM takes the code it picks at edge 1. The trim DAC then has 6.5 cycles
   (27 ns) before the first firing; fine_trim's aux settling at ss_cold reads 0.160 mV against 0.2
   (0.12 mV with the code at edge 0).
5. Set flip-flops take 1.45-1.6 ns from clock to output at ss_n40C_1v60: the array resets are held
   inverted, on CLK_ANALOG's net, where the 0.3 ns that they must hold past the edge takes no tree
   skew, and the frame register keeps its binary code (synthesis had recoded it one-hot with a set
   bit).
The bench flow then printed setup +0.138 ns (ss_n40C_1v60; +0.692 ns at ff_n40C_1v95), hold
+0.019 ns (ff_n40C_1v95; +0.342 ns at the slow corner) and 0 routing violations. CLK_ANALOG leaves
1.83 ns after CLK at the slow corner and 0.65 ns at the fast one; the registers clock 1.39-2.03 and
0.50-0.72 ns after it. The converter at tt with the core on CLK_ANALOG (ttree = 0) read its ten codes
exactly, also at 300 MHz and with the outputs 0.1 ns after their edge. Left open: the tree shortens
CLK_ANALOG's low phase, in which the comparators regenerate, by 0.3-0.4 ns at ss_n40C_1v60, which
the transistor benches (ttree = 0, ideal edges) do not see; and the controller's power rose (next
note).

**Controller power over its budget (open against R8's 0.45 mW).** R8 gives the controller 0.45 mW at tt. Measured with
`flow/power.sh` (OpenSTA at tt_025C_1v80 on the routed netlist, activity from the 20 MS/s run):
1. Before CLK_ANALOG (CI run of 3ceb9b5): 0.914 mW, clock tree 0.313, registers 0.414, logic
   0.188. The 32 ungated registers take about 11 uW each with their share of the tree.
2. With CLK_ANALOG at the leaf level (flow run of this change, before the last register moves):
   1.089 mW, tree 0.457, registers 0.397, logic 0.235. gate_analog (dlclkp_4) drives the 30 fF
   port at 240 MHz, 54 uW; the tree builder pads the ungated registers' branch with eight delay
   buffers (13-24 uW each, about 0.12 mW) to meet the gated groups, whose gate and sub-tree sit in
   front of their registers.
3. The same tree with `-no_insertion_delay` (no padding): tree 0.314 mW, 0.967 mW in all, but
   the gated groups' registers then clock about 1 ns after CLK_ANALOG and their outputs (TRIM,
   TRIM_OUT, DOUT) miss by 1.07 ns. Not taken.
4. This change as committed (bench flow's routed database): 1.164 mW, tree 0.477, registers
   0.439, logic 0.248. Beyond attempt 2, eight registers on CLK_ANALOG's net clock every cycle
   (DECISION_Q, the array resets and TRIM_OUT, which moved there for timing), and the search
   group's enable and the cycle-6 flag for XFER are registered. The power bench at tt reads
   1.5813 mW in all (analog 0.4169 mW), over the locked 1.5 mW of the power row, which this change
   therefore misses.
5. TRIM_OUT on a clock gate of its own (`gate_trim_out`, enabled by TRIM_DUE), which pulses only
   at the edges where TRIM loads, in place of five registers with an enable on CLK_ANALOG's net;
   the frame state (FRAME, CONVERTED, CAL_DONE), which changes only at a frame's end, moved to the
   fine group, whose gate now pulses at every last cycle (PARTIAL, loaded also after a
   calibration frame, is read only after a conversion): 1.0596 mW, tree 0.426, registers 0.358,
   logic 0.275; bench-flow figures from this flow run: setup +0.010 ns (ss_n40C_1v60, the reset's
   recovery at XFER's falling-edge register), hold +0.014 ns (ff_n40C_1v95), 0 violations. Taken.
6. Besides, the reset synchroniser on a clock gate of its own that closes once its output is high
   (enable: RST_SYNC_N inverted; RST_N clears both registers and so opens it), and DECISION_Q
   without a reset (only the gated groups read it, and reset holds them): 1.0441 mW, tree 0.406,
   registers 0.352, logic 0.287; setup -0.119 ns (ss_n40C_1v60: CAL_PENDING into the search
   group's TRIED, whose registers now clock 0.48 ns ahead), hold +0.018 ns, 0 violations. Not
   taken: the setup row misses.
7. Besides, the cycle counter in a twelve-state Gray code (12 register toggles a frame in place of
   22; CYCLE[0] and CYCLE[1] had fed about 60 uW of buffers and decoding gates): 0.9596 mW, tree
   0.415, registers 0.342, logic 0.203; setup -0.029 ns (the fine bits into PARTIAL through the
   adder, a path that this change leaves as it was), hold +0.023 ns, 0 violations. Not taken: the
   setup row misses. The same with the Gray counter and without the reset gate stopped in the
   detailed router ("Guide is not connected to design for net clk", an antenna diode on CLK).
   With all three and the flow's setup margin at 0.3 ns in place of 0.2: 0.9912 mW, setup
   -0.292 ns (the same fine bits into PARTIAL; the fine group's registers clocked 0.3 ns earlier),
   hold +0.048 ns, 0 violations. Not taken.
8. The Gray cycle counter alone on change 5 (no reset gate, DECISION_Q as it was): 0.9605 mW, tree
   0.387, registers 0.356, logic 0.218; setup +0.038 ns (ss_n40C_1v60), hold +0.022 ns
   (ff_n40C_1v95), 0 violations (flow run, `flow/sta.tcl` at each corner, `flow/power.sh`). Taken:
   the controller is under 1.05 mW, still twice R8's 0.45 mW.
Halving the figure needs about half the ungated registers: the twelve-cycle counter, the frame and
calibration state, the synchronisers, and sixteen output registers of the analog controls that
change on most edges of a frame. A one-hot select shared by the coarse and fine phases and the
output registers of the seldom-changing controls (CAL, CAL_DONE, DVALID) in gated groups are the
next steps; neither was built in this pass.

**Routing time.** Pin access took 3 CPU-minutes in global routing and again in detailed routing,
which now reuses the first. The flow takes about 6 CPU-minutes on one thread.

## Corners, gain and track

**Gain centred on stand-in loads.** The dummy and hold counts were centred on a cdac bench with
4/0.3 stand-in gates on X and Y and an unsigned gain figure. With the real cmp_c and fcmp on the
arrays (cdac bench, schematic, tt) the fine step was 6.09 mV (2.4 % low) and the ratio error 2.0 %,
because fcmp's input pair alone puts about 40 fF on each Y; the sampled end input against the coarse
MSB step read +0.48 % at tt and +0.99 % at ff_hot. The bench now holds both comparators, fires them
as in a conversion and prints the gain signed. With the extracted fcmp (7 fF of input wiring a
side) and a 4 fF route estimate in place of the 8 fF one, the hold is 167 units and the dummy 16.

**Gain spread over corners.** The non-MIM capacitance on X and Y (about 93 fF of 3.1 pF: switches,
comparator gates, wire) does not follow the MIM corner, whose unit cell moves by +25 % and -21 %
between cap high and low. With the counts centred on the schematic fcmp the gain read -0.54 %
(ss_cold), -0.63 % (ss_hot) and +0.46 % (ff_hot) against the ±0.4 % that keeps the end codes
within half an LSB.
Three attempts:
1. A 1.8 um unit cell (1.41 times the capacitance) narrowed the spread from 1.01 % to 0.76 %, but
   the larger X left 1.97 mV of track error at ss_cold and 240 MHz, against 1.56 mV. Not taken.
2. A cmp_c input pair of 6/0.2 in place of 12/0.2 (about 8 fF less on X) left the coarse offset at
   11.1 mV but the comparator's delay at ss_cold rose from 0.93 to 1.19 ns against the 1.2 ns line.
   Not taken.
3. The counts centred on the real loads with the extracted fcmp (hold 167, dummy 16), with S1 and S2
   widened for the 300 MHz track: +0.08 % at tt, -0.47 % at ss_cold, -0.38 % at ss_hot and
   +0.66 % at ff_hot (cdac bench). The spread stays about 1.1 %, and the row stays open with that
   figure. Narrowing it needs less non-MIM capacitance on X and Y (the fcmp input pair alone is
   about 35 fF a side) or a gain trim, neither of which fits this pass.

**Step ratio at the crossings.** The crossings read the coarse step against eight fine steps 0.60 %
off at ss_cold with 1.98 V against the own 0.5 % row (doc/crossings.md). At the CI corners the
ratio is already centred: coarse/(8 fine) - 1 reads -0.45 % at ss_cold and +0.41 % at ff_hot (cdac
bench, hold 167, dummy 16), a spread of 0.86 % from the same non-MIM capacitance that spreads the
gain. One hold unit on Y against one dummy unit on X moves the ratio by about 0.5 % and leaves the
gain where it was (within 0.003 %). Two runs of the cdac bench at the four corners, outside CI:
hold 166 with dummy 17 read 1.02 % at ss_cold, and hold 168 with dummy 15 read 0.93 % at ff_hot
(0.13 % at ss_cold). Both are worse at one end, so the counts stay at 167 and 16, and the
crossing stays open with 0.60 %; narrowing the spread needs what narrowing the gain spread needs.

**Track memory (F2).** X used to start each track at the previous sample. With the coarse array
reset and X tracking from edge 8 of the previous frame, a 1.6 V differential step leaves 0.01 mV at
tt and 0.30-0.40 mV at the slow corners at 240 MHz (cdac bench, schematic fcmp). Only the charge
shared with Y when XFER closes at edge 0 is left to settle in two cycles, so 300 MHz still left
1.35 mV at ss_cold and 1.68 mV at ss_hot against 1.56 mV. S1 widened from 30 to 40 um and S2 from
9 to 12 um bring ss_hot at 300 MHz to 1.29 mV (extracted fcmp).

**Trials paused at their first point.** At ss_cold on the extracted fcmp ngspice now and then paused
a trial's transient right after the operating point, and indexing its one-point output stopped the
run. Such a trial is now run again to its end without stops.

**Both outputs high near the trip point.** The near-trip sweep (1 uV to 1 mV either side of the
trip) raises both comparator outputs in no firing at ss_cold, but in 4 of 14 firings of the fine
comparator's schematic at ff_hot and 7 to 8 of its extracted netlist. The early-tripping first
output inverters follow both latch nodes as they fall together before one recovers. The DAC's
lockout holds both set latches while both outputs are high, so the first output to fall sets its
latch, or neither sets and the merge counts the bit at half weight.

## fcmp layout

Figures below are from `signoff extract` and `signoff sim signoff/fcmp.toml fine_trim --corner tt`
on the extracted netlist, unless a schematic run is named.

**INP shorted to INN at the first LVS.** The track assignment put a mirrored pair on one track
whenever each net was free there, without checking the two spans against each other, so INP and
INN shared a track where both cross the axis. A pair now shares a track only when its spans are
apart.

**Capacitor spacing.** The aux trunks ended 0.25 um from the MIM bottom plate (capm.2b_a asks
1.2 um from any other metal3, capm.11 1.34 um from the capacitor), and a via2 at each trunk end
had no metal2 under it. The trunks now stop 1.4 um short of the plate and meet the top plates
through via3 and a metal4 riser.

**Latch-up spacing.** Magic's full rules want every n or p diffusion within 15 um of a tap of the
other kind (LU.2, LU.3). Taps every fourth string tap left the tree rows 26 um apart; they are now
every second string tap, at both ends of the select inverters and in the middle of the latch
pfet row.

**Metal1 spacing within one net.** A dummy's gate jog and the next row's dummy source jog, both
VSSA, ran 0.085 um apart. Jogs of one net closer than 0.4 um are now filled in between.

**DEC read before it rose (ss_cold).** On the first extracted fcmp the trim search at ss_cold ended
at code 29 with 43 mV left, against code 16 on the schematic. The SR latch's two NANDs sat at the
two ends of the latch rows, so Q and QB each crossed the comparator twice on neighbouring tracks
(19.8 and 19.2 fF, 6.3 fF of it between them). With 0.5 um NANDs DEC rose 1.4 ns after OUTP, after
the controller had read it. The enable inverters (0.5/1) drove 8 fF trunks beside EN and CLKB, and
ENBUF settled 0.46 ns after EN, of the 0.58 ns before the first firing. The SR latch, its dummy and
the DEC inverter now sit in one group right of the output inverters (Q and QB 10 fF), with 2/2
NANDs, 2/1 set and reset inverters and 1/2 DEC and dummy inverters; the enable inverters are 1/2
and ENB's trunk no longer runs beside EN's. In hand-run decks of single firings at ss_cold, DEC
follows OUTP by 0.22 ns (OUTN by 0.09 ns) and ENBUF settles in 0.26 ns; the search ends at code 16
with 0.84 mV. With the latch moved, LATN lay two tracks from CK in CHA6 and CK's edge set a 4.4 mV
offset; SETN's trunk now stands at its driver, so that SETN crosses in CHA6 between CK and the
latch nodes. CK still rises 0.32 ns after CLK falls (0.19 ns on the schematic), from the CLKB and
CKB wiring, not from ENBUF.

**Systematic offset of 13 mV.** The first extracted fcmp read 13.1 mV untrimmed with no mismatch,
and the trim range fell to 36 mV. The cross-quad's INTP and INTN tracks had spans of different
lengths on different neighbours (16.0 against 13.7 fF). Mirrored nets now get mirrored spans, and
an overlapping pair takes two neighbouring tracks with a free track on each side, alternating its
order per channel. INTP and INTN now carry 16.1 and 15.8 fF and the untrimmed offset is 1.1 mV.

**Trim step lost to split aux fingers.** Each aux device first had two 2 um fingers for a common
centroid, and the aux tail sat under the main tail with an 11 fF TAILA trunk. The trim step fell
from 3.5 mV (schematic) to 2.4 mV. A run of the extracted netlist with every parasitic capacitor
removed still gave 2.6 mV, so most of the loss lay in the devices. Each aux device is now one 4 um
finger, as in the schematic, mirrored about the axis, with its tail switch under it (TAILA
4.3 fF), which brought the step to 2.7 mV. The rest is the main pair, below.

**Trim range short at ff_hot.** The extracted fcmp gave 40.4 mV at tt, 44.6 mV at ss_cold and
38.0 mV at ff_hot, against 40 mV. The main pair and its tail are drawn as four separate 4 um
fingers each (the cross-quad needs them apart), while the schematic had one device with nf = 4.
The model does not treat the two alike: in a schematic run at tt that changes only those three
devices into four nf = 1 fingers, the trim step falls from 3.35 to 2.74 mV and the range from
49.3 to 40.4 mV. Junction areas do not explain it (2.67 mV with the nf = 4 areas on the split
fingers, 3.42 mV the other way round), nor do parasitics (2.76 mV with none, 2.71 mV with all).
Cause: ngspice bins an nf = 4 device by its total width, 16 um, in the 7 to 100 um bin, so at tt
it gives 14 % more gm than four fingers of 4 um, which take the 3 to 5 um bin (215 against
188 uS at Vgs 0.55 V; `.option wnflag=1` gives 188 uS for the nf = 4 device too). Fix: the aux
pair's own tail switch MTAILA is 8 um wide in place of 4 (the aux pair stays a quarter of the
main pair), and the schematic draws the main pair and tail as four single fingers each, as
built. Extracted: 47.9 mV at tt, 53.5 at ss_cold, 43.2 at ff_hot; the schematic now gives the
extracted view's step (3.29 against 3.26 mV at tt).

**Systematic offset of 9.6 mV after the pair rows were turned.** With R2 upside down both rows'
drains reach INTP and INTN in two channels of the same parity, so the pair took the same order
in both and INTP had the nearer neighbours twice; the clock jog to the aux tail ran down the
axis between R2's inner INTP drains, and the CAL nfet sat between them too. INTP carried 17.8 fF
against 16.7, with 0.3 fF more to CK, and the untrimmed offset was 9.6 mV at tt (the trim range
held 46.5 mV). Starting the pairs' alternation the other way, which put INTN nearer the clock,
moved it to -3.6 mV. Fix: the inner fingers of both rows turn their sources (TAIL) to
the axis; INTP and INTN take the lowest tracks above the pair in the order they have below it,
with TAIL beyond them, and the clock line there runs on a span mirrored about the axis; an
overlapping pair keeps its free track below even next to another class of nets. INTP and INTN
now carry 16.87 and 16.88 fF, CK 0.11 fF each, and the offset is 0.4 mV at all three corners.

**Well tap enclosure.** The CAL pfet's well stopped 0.15 um beyond its VDDA taps (diff/tap.10
asks 0.18 um); it now reaches 0.25 um.

**Metal4 enclosure of via3.** The first metal4 input risers were 0.3 um wide, less than via3
with its 0.065 um enclosure; each via now has a 0.4 um metal4 pad.

**Stale DEC at the slow corners.** After the pair rows were turned the trim search again ended at
code 18 (8.1 mV) at ss_cold and code 31 (53 mV) at ss_hot, with DEC 2.73 ns after CLK's fall at
ss_cold on the extracted view. The same latch as in "DEC read before it rose" was still far apart
in that pass. With the regrouped latch merged in, fine_trim on the extracted fcmp (unsampled)
calibrates to code 16 at tt, ss_cold, ss_hot and ff_hot, with 0.09-0.47 mV left.

**Trim search swayed by the aux wiring.** With the layout above, 30 mismatch samples at ss_cold
left 3.34 mV after trim (sample 10) against 3.1 mV, and 3.81 mV 10 mV below the common mode. On
that sample the search kept code 17, four of five decisions 0, although an isolated firing in
CAL mode at code 17 lay 2.2 mV on the side of 1. A transient of the five firings showed why:
AUXP - AUXN moved from +3.9 mV to -0.5 mV after the first firing and did not come back before
the next one. The aux nets ran as metal3 trunks down past the latch rows and as metal2 tracks
beside the latch's gate tracks, and took up to 0.75 fF from INTN, LATP, LATN, OP1, ON1 (AUXN
only) and Q, OP2 (AUXP only): every firing kicked them apart by about 10 mV, through the tree's
20 kohm. The same netlist with those capacitors deleted left 0.9 mV; the schematic 0.25 mV.
Fix: the aux nets come down in metal5 over a VSSA plate in metal4, from via stacks 2.4 um out
on the aux gates' own tracks; the aux capacitor units are mirrored (AUXP AUXP | AUXN AUXN) so
that both drops are mirror images. The largest coupling from a comparator net to an aux net is
now 0.30 fF (INTP to AUXP, INTN to AUXN, alike), the residue after a firing 1.0 mV, and 30
samples at ss_cold leave 2.16 mV after trim (2.27 mV at low common mode); tt, ss_hot and ff_hot
1.78 mV at most (`signoff sim signoff/orpsa.toml fine_trim --corner ss_cold --samples 30`, and
the same at tt,ss_hot,ff_hot). The untrimmed offset with no mismatch went from 0.4 to 1.4 mV.

## Real-number model

**Sine read at 16 dB.** The model's first sine read 16 dB of SNDR with ideal blocks. The bench
made its clock from half periods of 2.083 ns rounded to Icarus' 1 ps step, so each frame lasted
49.992 ns and the record was no longer coherent with the 50 ns sine grid. Each clock edge is now
scheduled at its own absolute time, so the rounding never accumulates (49.54 dB with ideal
blocks, against 49.4 dB for an ideal 8-bit quantizer at -0.5 dBFS).

**Charge lost with bypass.** With `.option bypass=1` (as fine_trim uses) the arrays run read a
capacitance on X and Y from 2902 to 3392 fF over the input range and track time constants from
0.69 to 0.84 ns; without it, 3147-3171 fF and 0.720-0.725 ns. Device bypass skips the charge
update of devices whose terminals moved little, which breaks charge conservation on a node held
only by capacitance. The arrays run keeps bypass off.

**Arrays run over its CPU share.** The first arrays run (eight 0.1 V staircase steps, a separate
step with S2 open, 50 ps step limit) took 254 s at tt. Four 0.2 V steps, a 200 ps limit, and X
alone taken from the frame's own track of the second input bring it to about 2.5 minutes on a
loaded machine. reltol 1e-3 would halve it again, but moved the sampled pedestal and the residue
at S2's opening by up to 0.8 mV, about the size of the transfer error being measured.

**Fine steps 1 % large with the fine comparator idle.** With both comparators held idle, the
arrays run read the fine steps 1.1 % above the cdac bench's (6.31 against 6.245 mV for bit 0 at
tt), and the model's budget gave the DAC weights 0.4 dB. The fine comparator's input pair loads Y
differently when it fires, and the bit that each firing sets moves Y while the pair is on. Firing
fcmp with its enable held high but the decisions still from sources read the MSB 0.8 % lower
again when the source's direction went against the comparator's own decision. The fine
comparator now fires through each fine phase and sets the fine bits itself, as in the converter,
from residues near -15 and +15 mV that take every bit both ways, and each step's direction is read
from its latches: 6.25 mV for bit 0 and 50.13 mV for bit 3 at tt.
