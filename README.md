# ORPSA

ORPSA is an 8-bit, 20 MS/s two-step SAR ADC hard block for the column readout of a high-frame-rate
image sensor, on SKY130 with 1.8 V devices. One converter serves a group of column buffers. It takes
a 1.6 Vpp differential input at 0.8 V common mode, runs from 1.62 to 1.98 V over -20 to 85 C, and
converts in twelve cycles of the chip's 240 MHz clock.

The converter rests on non-attenuated passive residue transfer (Huang, *High-speed and low-power
pipelined SAR ADCs with passive residue transfer and dynamic amplifier*, UT Dallas 2017, section 2.2
and chapter 3). The input is sampled on the coarse array and, through the closed transfer switch, on
the fine array. A 4-bit coarse search runs with the fine array hanging on its top plate. The transfer
switch then opens and the fine array keeps the residue at unity gain, with no amplifier and no charge
sharing. A 5-bit fine search over twice the residue range (one bit of redundancy) absorbs coarse
decision errors up to 50 mV. Only the fine comparator is trimmed, by an auxiliary input pair driven
from a resistor-string DAC, and the controller searches its trim code after reset.

## Block diagram

```
 VINP --[bootsw_s]-- XP ------[bootsw_t]------ YP --+
 VINN --[bootsw_s]-- XN ------[bootsw_t]------ YN --+
                     |                              |
                  cdac_c (both sides,            cdac_f (both sides, halves on 8/4/2,
                  per-bit set latches)           monotonic unit, hold cap, set latches)
                     |  ^ OUTC+-                    |  ^ OUTF+-
                   cmp_c                          fcmp = cmp_f (main + aux/4 pair, CAL short)
                     |                                   + trim_dac (res_high_po string, LVT tree)
                     +-------------+--------------------+-- CLK_ANALOG
 CLK --- sar_ctrl.sv: CLK_ANALOG (a leaf of its clock tree)
                      SAMPLE XFER ENC ENF CAL RSTC RSTF SELC[3:0] SELF[3:0] TRIM[4:0]
                      <- CBH/CBL[3:0] FBH/FBL[3:0] FDEC
                      -> DOUT[7:0] DVALID CAL_DONE TRIM_OUT[4:0]
```

The analog core takes its clock from the controller: CLK_ANALOG is CLK through the controller's
clock tree and an always-open clock gate at its registers' level, so every control settles a
clock-to-output delay after the core's own edge, whatever the tree's latency.

Each DAC bit is set directly by the comparator decision through a set-only latch, which the
controller selects a cycle ahead. A latch can set only while its select is high and CLK is low, after
the comparator's precharge, and only while the bit's other latch is clear. The lockout waits while
both comparator outputs are high (a decision near metastability), so the first output to fall
decides, or neither latch sets. Both latches of every bit go to the controller, which reads a bit
with neither or both set as half its weight, as its capacitor halves are. The output word is
D = clip(16C + F - 8, 0, 255) from the coarse code C and the fine code F.

The coarse array is free once the residue sits on the fine array, so the controller resets it and
closes the sampling switch at edge 8 of each conversion frame. X then tracks the next input for six
cycles, and only the charge that X shares with Y when the transfer switch closes at edge 0 has to
settle in the last two cycles before the sampling edge 2. The fine array keeps its own reset at
edge 0. In the last calibration frame X tracks from edge 8 as well, while XFER stays low, so the
input never reaches Y during calibration.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | 1.6 Vpp differential at 0.8 V common mode, source up to 200 ohm |
| VREF | in | 1.2 V CDAC reference; the chip must drive it from at most 10 ohm with at least 1 nF at the pin |
| VTRIM | in | 1.2 V trim-string reference, about 30 uA |
| VDDA/VSSA, VDDD/VSSD | supply | 1.62-1.98 V, analog blocks and controller |
| CLK | in | 240 MHz, 100 ps edges |
| RST_N | in | low resets; the rising edge starts calibration, then conversion |
| DOUT[7:0], DVALID | out | code and its one-cycle strobe, one frame after the sample |
| CAL_DONE | out | rises at edge 0 of the first conversion frame; TRIM_OUT carries the searched (or forced) code from the next CLK edge |
| TRIM_OUT[4:0] | out | trim code in use, a copy of TRIM |
| TRIM_IN[4:0], TRIM_FORCE | in | forced trim code, used in place of the search while TRIM_FORCE is high; TRIM_FORCE falling starts a calibration |

## Results

The figures below come from one run of `bash .ci/run` (`make check`) on commit 6ddb0ad, in a fresh
clone with `../shared` beside it and an empty HOME: `signoff run` on every configuration, every
bench at tt, ss_cold, ss_hot and ff_hot, with 30 fixed-seed mismatch samples where a row asks for
them. fcmp, the fine comparator with its trim DAC, is drawn: every bench that holds it simulates
its extracted netlist (capacitance only). The other blocks are hand-drawn xschem schematics with
estimated wire loads. The run exited 0: `signoff/fcmp.toml` ended SIGNOFF PASS, and
`signoff/orpsa.toml` ended SIGNOFF OPEN, open only on the own row converter_gain, which stands on
`signoff/pending` with the other items not met. The four planted faults (aux gates swapped, trim
search keeping the wrong decision, mid-tap wired to tap 15, coarse MSB one C_uc short) were
caught. Every row at every corner, as that run printed it, is in `doc/corner_table.md`; the
datasheet is `doc/datasheet.md`.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Code error, ten DC inputs after calibration, typical | at most 1 LSB | 0 LSB | tt | extracted fcmp | met |
| Code error, every corner | at most 1 LSB | 1 LSB | ss_cold, ss_hot, ff_hot | extracted fcmp | met |
| Code error, two mismatch samples (trim codes found: 18, 15) | at most 1 LSB | 1 LSB | ff_hot | extracted fcmp | met (own row) |
| Code error, controller outputs 0.1 ns after their edges | at most 1 LSB | 0 LSB | tt | extracted fcmp | met (own row) |
| Conversion at 25 MS/s, slow corners (stretch) | at most 1 LSB | 1 LSB | ss_cold, ss_hot | extracted fcmp | met |
| Fine offset after trim, 30 samples, code searched at the corner's temperature (recalibrate when the die temperature moves: datasheet, item 6) | at most 3.1 mV | 2.16 mV | ss_cold sample 1 | extracted | met |
| Fine offset after trim, 10 mV below the common mode, 30 samples | at most 3.1 mV | 2.27 mV | ss_cold sample 18 | extracted | met (own row) |
| Fine offset before trim, 30 samples (reported) | none | 18.6 mV | | extracted | reported |
| Trim range, each end | at least 40 mV | 43.2 mV | ff_hot | extracted | met |
| Aux-gate settling error at the first firing | at most 0.2 mV | 0.16 mV | ss_cold | extracted | met (own row) |
| Fine comparator, near-trip firings raising both outputs | 0 | 0 | ss_cold | extracted | met (own row) |
| Coarse offset, 30 samples | at most 25 mV | 7.4 mV | tt, ss_cold, ss_hot | schematic | met |
| Coarse comparator, near-trip firings raising both outputs | 0 | 0 | ss_cold | schematic | met (own row) |
| Latches set in one bit with both comparator outputs high | at most 1 | 1 | every corner | schematic | met (own row) |
| Converter gain, sampled end input against the coarse MSB step | ±0.4 % | +0.66 % | ff_hot | extracted fcmp | open (own row) |
| Coarse step against eight fine steps | at most 0.5 % | 0.50 % (0.496) | ss_cold | extracted fcmp | met (own row) |
| Track error after a 1.6 V step, 240 MHz | at most 1.56 mV | 0.27 mV | ss_hot | extracted fcmp | met (own row) |
| Track error after a 1.6 V step, 300 MHz | at most 1.56 mV | 1.29 mV | ss_hot | extracted fcmp | met (own row) |
| Input-referred noise, estimated from .noise | at most 2.0 mV | 0.61 mV | ss_hot | extracted fcmp | met |
| Power at 20 MS/s, analog from transistors plus controller from OpenSTA | at most 1.5 mW | 1.377 mW (analog 0.417, controller 0.961) | tt | extracted fcmp; routed controller | met |
| SNDR near Nyquist, -0.5 dBFS, 1024 samples, model (stretch 47 dB) | at least 44 dB | 48.46 dB | ss_hot | model | met, stretch met |
| Model against transistor codes, ten DC inputs, noise off | at most 1 LSB | 1 LSB | ss_cold, ss_hot, ff_hot | model; extracted fcmp | met |
| Controller bench around the model (1395 checks) | 0 failures | 0 | | model and RTL | met |
| Controller outputs unknown after reset, Icarus | 0 | 0 | | RTL | met |
| Controller flow, worst setup slack, slow and fast, 5 % derate, from CLK_ANALOG | at least 0 | +0.038 ns | ss_n40C_1v60 | routed | met |
| Controller flow, worst hold slack | at least 0 | +0.022 ns | ff_n40C_1v95 | routed | met |
| Controller flow, detailed routing violations | 0 | 0 | | routed | met |
| fcmp: DRC, LVS, extraction, trim range at tt, ss_cold, ff_hot (`signoff/fcmp.toml`) | | | | extracted | SIGNOFF PASS |
| fcmp area (reported) | none | 70,817 um2 | | layout | reported |

The converter reads its ten codes exactly at tt. Elsewhere the end codes move by one: inward at
the cap-high corners (ss_cold reads 4 for 3 and 199, 230, 251 for 200, 231, 252; ss_hot 199, 230,
251) and outward at ff_hot (2, 28, 57, 94 for 3, 29, 58, 95 and 232, 253 for 231, 252), because
about 95 fF of switch, comparator and wire capacitance on X and Y does not follow the MIM corner,
whose unit cell moves by +25 % and -21 %. The cdac bench prints that gain directly: +0.07 % at tt,
-0.48 % at ss_cold, -0.38 % at ss_hot and +0.66 % at ff_hot. The counts (hold 167, dummy 16)
centre it between the corners, but the spread of about 1.1 % does not fit the ±0.4 % that keeps the
end codes within half an LSB (three attempts in `doc/failures.md`).

The fine offset after trim now holds 3.1 mV in all 120 samples (2.16 mV at worst, ss_cold). In the
previous layout the aux nets ran past the latch rows, every firing kicked AUXP - AUXN apart by about
10 mV, and one sample in 30 at ss_cold kept the wrong trim code (3.34 mV); the aux nets now come
down in metal5 over a VSSA plate (`doc/layout.md`, "Aux nets").

The analog power splits into 324 uW from VDDA, 58 uW from VREF and 36 uW from VTRIM (power bench,
tt, trim forced to code 16). The noise estimate is 0.18 mV from the sampling network, 0.04 mV from
the transfer and 0.57 mV from the fine comparator (7.8 nV/rtHz over a 91 ps integration).

## Real-number model

`model/` holds the converter in real numbers: one SystemVerilog module per analog block, wired as
the assembly wires them, around the controller's own RTL (`rtl/sar_ctrl.sv`, the very source that d_cosim runs in the transistor benches), which
sequences the blocks, runs the trim search and merges the bits. Icarus runs it. Every block
parameter comes from a file that the block runs write at the corner, so the model always follows
the current netlists. Nothing is typed in but the specification's full scale.

| Module | Block | Model | Measured by |
|---|---|---|---|
| `orpsa_sampler` | bootsw_s, X | each side tracks its input, dx/dt = (v - x)/(R(v) C), with R(v) a quadratic through four levels and C the capacitance on X and Y (X alone while S2 is open); X shares charge with the residue on Y when S2 closes; S1 adds its pedestal a + b (v - vcm) and kT/C of X and Y at the sampling instant (Huang, section 2.2.2, eq. 2-1) | arrays run: settling area and source charge of 0.2 V steps at four levels a side, charge of X alone, X against the source at +0.75 V and -0.70 V |
| `orpsa_transfer` | bootsw_t, Y | y = g (x + dac_x) + y0 when S2 opens, plus kT C_X/((C_X + C_Y) C_Y) a side (eq. 2-3), so the residue carries kT/C_Y in all; CAL shorts Y | arrays run: X just before S2 opens and Y at the first fine firing, residues 0 and +50 mV |
| `orpsa_cdac` | cdac_c, cdac_f | set-only bit latches (select high, CLK low, the other latch clear); a bit moves the top plates by its measured weight, a bit with neither or both latches set stays in its sampling state | arrays run: every bit's step in both directions, the coarse bits set from sources, the fine bits by the fine comparator firing as in a conversion |
| `orpsa_comparator` | cmp_c, fcmp | decides on v - v_trip + n; regeneration takes t_1mV + tau_r ln(1 mV/abs(v)), and a decision that needs longer than the half period sets no latch and leaves DEC unknown (read as 0); fcmp's trip point moves with the trim code through its code 0, 16 and 31 trip points, and CAL raises it by half a step | fine and coarse runs: trip points by bisection, decision time 1 mV and 30 uV above the trip point; noise run: density at the integration nodes over the integration time, as the noise bench estimates it |

The benches drive `module orpsa_model` (ports `vinp`, `vinn` as reals, `clk`, `rst_n`,
`trim_force`, `trim_in`, `dout`, `dvalid`, `cal_done`, `trim_out`) from `benches/model_tb.sv` with
these plusargs:

| Plusarg | Meaning |
|---|---|
| `+params=FILE` | the block runs' parameters, one `NAME VALUE` a line |
| `+NAME=VALUE` | overrides one parameter, for example `+fine_offset_mv=5` (the fine comparator's trip point at trim code 16; it decides 1 above it) |
| `+noise=0` or `1` | kT/C and comparator noise off or on (default on) |
| `+seed=N` | the noise generators' seed (default 1) |
| `+errors=LIST` | the error sources modelled: `all` (default), `none` (quantization alone), or any of `ktc`, `cmp_noise`, `offset`, `transfer`, `dac`, `settling` |

Two benches in `signoff/orpsa.toml` run `benches/model.tcl`, which makes the four block runs
through the corner's header and netlist (switches and arrays in the converter's frame, fcmp in the
fine_trim fixture, cmp_c, both comparators' noise) and then the model. `model` converts 1024
samples of a 9.94 MHz sine (509 periods, -0.5 dBFS, noise on) and prints `sndr_db`, `sfdr_db` and
`enob`. `agreement` converts the convert bench's ten DC inputs with noise off and runs
`benches/convert.sp` itself through the same header and netlist, and prints the largest code
difference as `agree_lsb`. In the CI run of the results above:

| Corner | SNDR | SFDR | ENOB | Trim code found | agree_lsb |
|---|---|---|---|---|---|
| tt | 48.96 dB | 65.6 dB | 7.84 | 16 | 0 |
| ss_cold | 48.75 dB | 64.1 dB | 7.81 | 16 | 1 |
| ss_hot | 48.46 dB | 62.9 dB | 7.76 | 16 | 1 |
| ff_hot | 48.77 dB | 66.9 dB | 7.81 | 17 | 1 |

The model reads the transistors' ten codes exactly at tt; at ss_cold it reads 3 where the
transistors read 4, at ss_hot 126 where they read 127, and at ff_hot 95, 231 and 252 where they
read 94, 232 and 253.

`make sndr-transistors` ran once, at commit 2ecc177. The assembly, with the extracted fcmp,
converted 64 samples of a 9.69 MHz sine at ss_cold and ss_hot (163 CPU-minutes for the two,
1:25 wall) and read 49.22 and 49.11 dB of SNDR; the model on the same stimulus read 48.69 and
49.05 dB with noise on, 49.17 and 49.43 dB with it off. The transistors sample 1.81-1.83 ns after
the model, whose controller has no output delay; with its sine moved that much ahead, the model
with noise off reads 49.33 and 48.20 dB, within 1 dB of the transistors, and 60 and 55 of the 64
codes are the same as the transistors', the rest one apart (`doc/sndr_transistors.md`).

`make budget` runs the sine at ss_hot, the corner with the lowest SNDR, with one error source at
a time (outside CI):

| Source | SNDR alone | Error power above quantization |
|---|---|---|
| Quantization alone | 49.54 dB | |
| Sampling and transfer kT/C | 49.53 dB | 0.0002 LSB² |
| Comparator noise | 49.15 dB | 0.0075 LSB² |
| Residual offset after trim | 49.39 dB | 0.0027 LSB² |
| Transfer error (S1 pedestal, S2 gain and offset) | 49.37 dB | 0.0031 LSB² |
| DAC weights | 48.94 dB | 0.0120 LSB² |
| Track settling and charge sharing | 49.51 dB | 0.0005 LSB² |
| All | 48.46 dB | 0.0228 LSB² |

The sources' shares do not add up to the whole, since gain errors partly cancel. The DAC weights
take the largest share: the arrays run fires the fine comparator through each fine phase, as in a
conversion, and the coarse MSB's measured weight leaves a step at code 127/128. An offset shows in
the budget only through clipping, since the spectrum leaves out DC. These figures are from
`make budget` at commit 6ddb0ad.

`make datasheet-records` runs the model's sine and a slow ramp of 8192 conversions at ss_hot and
draws the spectrum and the ramp-histogram DNL and INL (`doc/spectrum.png`, `doc/linearity.png`);
at commit 6ddb0ad: SNDR 48.46 dB, SFDR 62.9 dB, DNL -0.62/+0.20 LSB, INL -0.40/+0.33 LSB, no
missing code. The
datasheet is `doc/datasheet.md`.

## Layout

fcmp is drawn by `layout/fcmp.tcl` (notes in `doc/layout.md`): the main pair as a cross-quad with
dummies, the aux pair mirrored on the same axis, the latch halves mirrored about it, the string as
one row of equal res_high_po units with tap 16 in the middle, and the tree and the matched AUXN
chain below it. The aux nets come down to the aux gates in metal5 over a VSSA plate in metal4. DRC is
clean in Magic's full rules and the kit's KLayout deck, and LVS matches. Each input carries 7.1 fF of
extracted wiring.

![fcmp layout](doc/fcmp_layout.png)

## Controller

`flow/run.sh` runs the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform sky130hd) on
`rtl/sar_ctrl.sv` into `build/flow/`, from `flow/config.mk` and `flow/sar_ctrl.sdc`; for synthesis,
`flow/clock_gate.tcl` makes `sar_clock_gate` the kit's integrated clock gate (dlclkp). The bench
`flow` (`flow/bench.sh`) runs it from nothing, times the routed database in OpenSTA with its
extracted parasitics, one session a corner, and reads the detailed router's violations. It takes
about 6 CPU-minutes on one thread.

Corners: slow ss_n40C_1v60, which at 1.60 V is about 7 % slower than ss_100C_1v60 (a flip-flop and
four gates take 1.28 against 1.20 ns), and fast ff_n40C_1v95; 5 % derate early and late on cells
and nets; setup repaired with 0.2 ns of margin and hold with 0.15 ns.

The analog core takes its clock from the controller: `clk_analog` is CLK through the tree and
`gate_analog`, a clock gate held open, which TritonCTS places among the clock pins. TritonCTS pads
such a gate, whose output drives only a port, to the registers' own arrival and buffer_ports puts a
delay cell on the port, which left CLK_ANALOG 1.4 ns after the registers; `flow/post_cts.tcl`
(POST_CTS_TCL) therefore clocks the gate from the net above a register leaf buffer, removes the
padding and the port buffer, sizes the gate as dlclkp_4 for the 30 fF load, and then runs the
timing repair that the CTS step skips. The three registers that time against the core's edges sit
on CLK_ANALOG's own net: DECISION_Q, which takes the fine comparator's decision, and the two array
resets. The SDC counts from a generated clock on CLK_ANALOG (one corner a session in the bench and
in `flow/power.tcl`); the flow's own sessions, which hold both corners and where OpenSTA gives a
generated clock the other corner's latency, count from the gate's output pin instead
(`SAR_CTRL_FLOW`):

| Ports | Budget | Reason |
|---|---|---|
| analog controls (SAMPLE, XFER, ENC, ENF, CAL, RSTC, RSTF, SELC, SELF, TRIM) | settled 1.5 ns after the CLK_ANALOG edge that launches them; XFER from both edges | R6 |
| DOUT, DVALID, CAL_DONE, TRIM_OUT | settled 1.5 ns after the CLK_ANALOG edge | the chip's logic reads them with CLK_ANALOG or a tree balanced to its latency, as to a hard block's insertion delay; from CLK at the pin they would carry the tree's latency |
| CBH/CBL, FBH/FBL | 1.6 ns after the CLK_ANALOG falling edge of their firing, read 1.5 cycles later | comparator 1.2 ns and bit set 0.4 ns (§8); coarse firings 2.5-5.5 read at edge 7, fine firings 7.5-10.5 at edge 12 |
| CBH/CBL, FBH/FBL, earliest change | half a period plus 0.3 ns after that falling edge | the next change is the array reset, which RST_COARSE and RST_FINE hold at least 0.3 ns past their edge |
| FDEC | 1.2 ns after the CLK_ANALOG falling edge that fires the comparator, registered at the next rising edge | comparator (§8) |
| RST_N, TRIM_FORCE, TRIM_IN | one period from the pin, no hold | synchronised, or read only while TRIM_FORCE is high and reloaded each frame |
| loads and drivers | 30 fF on each output, CLK_ANALOG too, an inv_2 behind each input | the two array halves' input inverters and about 150 um of wire |

In the CI run above the bench `flow` printed `setup_slack_ns = 0.038` (ss_n40C_1v60),
`hold_slack_ns = 0.022` (ff_n40C_1v95) and `route_violations = 0`. On the first routed database
with CLK_ANALOG (a bench run before the power cuts below) CLK_ANALOG left 1.83 ns after CLK at the
slow corner and 0.65 ns at the fast one, and the registers clocked 1.39-2.03 and 0.50-0.72 ns
after it. The tightest paths are the fine decision, 1.2 ns after the core's falling edge and
registered at the next rising edge on CLK_ANALOG's own net, the fine bits into the partial code
through the adder, and the array resets, which must leave at least 0.3 ns after the core's edge
(`doc/failures.md`, "Outputs late against CLK at the pin"). The setup margin is thin: it moved by
a few tenths of a nanosecond between placements of changed designs. The transistor benches model
the controller's clock beside its d_cosim image (`spice/sar_ctrl.spice`): CLK through an XSPICE
delay `ttree` (0 by default, since it moves core and controller alike) into the image and into a
100 ps-edge bridge that drives the core's CLK, so `tctl` stays the delay from the core's clock to
each output. They do not see that the tree shortens CLK_ANALOG's low phase, in which the
comparators regenerate, by 0.3-0.4 ns at ss_n40C_1v60.

The fifth fine decision of a search frame reaches TRIM at edge 1, not edge 0: it is registered at
edge 0 with the two trims made ready for it, and the trim DAC has 6.5 cycles before the first
firing. fine_trim steps the code at edge 1 as the controller does; its aux settling error at
ss_cold is 0.16 mV against 0.2 (0.12 mV with the code at edge 0).

`flow/power.sh` (`make controller-power`) runs the RTL in Icarus at 20 MS/s (`tests/ctrl_power_tb.sv`:
reset, calibration, then 64 conversion frames of a near-Nyquist sine, recorded) and OpenSTA
(`flow/power.tcl`) on the routed netlist and its parasitics at tt_025C_1v80, with the ports, every
register and the clock gates annotated from the VCD. CLK_ANALOG took the controller from 0.914 to
1.164 mW (its gate drives the 30 fF port every cycle, the tree builder pads the ungated branch,
and seven registers moved to ungated nets). Three cuts brought it to 0.9605 mW: TRIM_OUT on a
clock gate of its own that pulses only where TRIM loads; the frame state (FRAME, CONVERTED,
CAL_DONE) on the fine group, whose gate pulses at every frame's end; and the cycle counter in a
twelve-state Gray code (12 register toggles a frame in place of 22, and less switching in the
decoding behind it). That is still about twice the architecture's 0.45 mW (R8, on
`signoff/pending`); the attempts are in `doc/failures.md`, "Controller power over its budget".

The bench `power` (`benches/power.tcl`) adds the two: it runs `benches/power.sp` through the
corner's header and netlist (three conversion frames, trim forced to code 16, a DC input near a
quarter of full scale), then the flow and `flow/power.sh` on its own routed database, and prints
the sum and its split. In the CI run above: VDDA 323.4 uW, VREF 57.5 uW, VTRIM 36.0 uW (analog
0.4169 mW) and the controller 0.9605 mW (clock tree 0.3865, registers 0.3556, logic 0.2184),
`total_mw = 1.3774` against 1.5 mW.

## Crossings

`make crossings` ran each block's shortest bench and the converter bench once, unsampled, at
slow-cold with 1.98 V, fast-hot with 1.62 V and the two passive-against-transistor crossings
(`doc/crossings.md`, commit 2ecc177, the layout with the aux nets shielded). The converter read its
ten codes within 1 LSB at all four, and every comparator, trim and noise row held. The cdac
bench's step ratio missed 0.5 % at slow-cold with 1.98 V (0.60 %), and the gain spread reached
-0.77 % and +1.07 % with the passives against the transistors; both stand on `signoff/pending`.

## CI time

The run above took 1:13:37 (wall) and 415 CPU-minutes in all (user and system time of
`bash .ci/run` and everything it started, from `/usr/bin/time -v`) on this machine's 8 cores,
against the aim of 30 minutes and 180 CPU-minutes. Each run is one ngspice thread. Times a run,
from the start and end of its folder's files (wall time with every core busy):

| Bench | Runs | Mean a run | Longest |
|---|---|---|---|
| convert | 9 | 19.0 min | 22.2 min |
| agreement (its own convert run and the model) | 4 | 19.8 min | 21.2 min |
| model (block runs and the model) | 4 | 6.0 min | 6.2 min |
| power (analog deck, the flow, OpenSTA) | 1 | 15.9 min | |
| flow | 1 | 9.7 min | |
| noise | 1 | 9.2 min | |
| cdac | 6 | 3.1 min | 3.6 min |
| fine_trim | 124 | 33 s | 80 s |
| coarse_cmp | 121 | 4 s | 11 s |
| set_lockout | 4 | 17 s | 17 s |
| logic | 1 | 4 s | |

The planted faults took 10 minutes after the rows. The thirteen converter-length runs (nine of
convert, four inside agreement) are most of it. A run is about 24,000-28,000 time points over 922
transistors; their steps are set by breakpoints and bridge events rather than by the solver's
tolerances, and device evaluation is three quarters of a run (`doc/failures.md`, "CI over its CPU
aim", three attempts), so a 2-core machine would need about three and a half hours; the CPU aim
stands on `signoff/pending` as out of reach.

## Building and checking

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, KLayout, Icarus
Verilog, Yosys and `signoff`, the sign-off command installed on this machine. `signoff` judges every
figure against the specification's locked limits; only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is on the list of open items,
`signoff/pending`.

| Command | What it does |
|---|---|
| `make netlist` | netlists every xschem cell into `build/netlist` |
| `make rtl` | compiles the controller for ngspice's d_cosim |
| `make layout` | draws fcmp with `layout/fcmp.tcl` into `build/layout/fcmp.gds` and prints its area |
| `make layout-png` | renders `doc/fcmp_layout.png` with KLayout |
| `make test` | tests of the measurement scripts, the controller's testbench and its d_cosim wrapper |
| `make run` | the converter at typical: its ten codes and the results table |
| `make check` | `make test`, then `signoff run` on every configuration in `signoff/` (the CI command) |
| `make crossings` | the crossing corners, once, outside CI; writes `doc/crossings.md` |
| `make trim-curve` | the extracted fcmp's trip point at every trim code at tt, ss_cold and ff_hot, once, outside CI; writes `doc/trim_curve.txt` |
| `make plots` | installs matplotlib (`scripts/plots_requirements.txt`) into a venv under `build/plots` and draws the datasheet's curves into `doc/` (below) |
| `make test-plots` | tests of the plot scripts against their records in `tests/cases` (not in `make test`: it installs from PyPI) |
| `make budget` | the model's error budget at ss_hot, the worst corner for SNDR: the sine with one error source at a time |
| `make sndr-transistors` | the assembly on a 64-conversion sine beside the model at ss_cold and ss_hot, once, outside CI (about 80 CPU-minutes a corner); writes `doc/sndr_transistors.md` |
| `make flow` | the controller through the stock OpenROAD flow into `build/flow` |
| `make controller-power` | the controller's power at tt from the routed flow and a 20 MS/s VCD |
| `make datasheet-records` | the model's sine and slow ramp at ss_hot and the spectrum and INL/DNL plots from them |

One bench at one corner runs as `signoff sim signoff/orpsa.toml BENCH --corner tt`.

## Datasheet curves

`make plots` draws small PNGs, 800 px wide, into `doc/`, and fails, drawing nothing from it,
on an input that is missing, empty, cut off or garbled:

- `doc/trim_curve.png`, from `doc/trim_curve.txt`: the extracted fcmp's input-referred trip point
  against its trim code at tt, ss_cold and ff_hot, with each mid-code trip and the ±40 mV range
  about it. `benches/trim_curve.tcl` searches every code in one ngspice run, with the fixture and
  the trip-point search of `fine_trim`; `make trim-curve` runs it through
  `signoff/trim_curve/orpsa_trim_curve.toml`, a configuration that CI does not run.
- `doc/spectrum.png`: the model's output spectrum from a coherent sine record, with SNDR, SFDR
  and ENOB on the plot and printed: `SINE_CODES=FILE SINE_SAMPLES=N SINE_BIN=K` (one code a line).
- `doc/linearity.png`: DNL and INL in LSB from the code histogram of a slow ramp over the full
  range (end-point INL), with the peaks and missing codes printed: `RAMP_CODES=FILE`.
- `doc/fcmp_layout.png`, the layout picture of `make layout-png`, as it is.

`make datasheet-records` makes the model's sine and ramp records at ss_hot and draws the spectrum
and linearity plots from them; `make plots` alone needs the records named on its command line.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | one schematic and symbol per block, the gate cells (`inv_N_P`, `nand2_N_P`, `nand4_N_P`, `nor2_N_P`, `tgate_lvt_...`, named by their NMOS and PMOS widths), the DAC bit cell `cdac_latch`, the string unit `trim_unit` and the MIM array symbol `mim_units` |
| `layout/` | the Magic script that draws fcmp and the KLayout script that renders it |
| `spice/` | the hand-written assembly `orpsa_core.spice` and the controller's d_cosim subcircuit |
| `rtl/` | the SAR controller and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model, one module per analog block |
| `benches/` | ngspice benches and their Tcl drivers, the model's block runs and its Icarus testbench |
| `scripts/` | Tcl measurement scripts (raw file reader, code error, trip point, output words, spectrum), the crossings and SNDR records, the trim-curve table join, and the Python plot scripts of `make plots` with their pinned requirements |
| `tests/` | tcltest tests, the plot scripts' tests (`plots_test.py`), the controller's testbenches, planted faults in `tests/faults/`, and records in `tests/cases/` from their generator |
| `signoff/` | the sign-off configurations (`orpsa.toml`, `fcmp.toml`, the crossing corners, the trim curve, the records made outside CI), the locked limits and the open items |
| `doc/` | datasheet, design review table, design failures, layout notes, the one-off schematic comparison, the crossings record, the trim-curve table and the datasheet's PNGs |
| `flow/` | the controller's OpenROAD flow: configuration, SDC, synthesis hook, bench, timing and power scripts |
