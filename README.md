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
 CLK --+-------------+----------------------------------+
       +-- sar_ctrl.sv: SAMPLE XFER ENC ENF CAL RSTC RSTF SELC[3:0] SELF[3:0] TRIM[4:0]
                        <- CBH/CBL[3:0] FBH/FBL[3:0] FDEC
                        -> DOUT[7:0] DVALID CAL_DONE TRIM_OUT[4:0]
```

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
| CAL_DONE | out | high once the trim code is set |
| TRIM_OUT[4:0] | out | trim code in use |
| TRIM_IN[4:0], TRIM_FORCE | in | forced trim code, used in place of the search while TRIM_FORCE is high |

## Results

The figures below come from one run of `bash .ci/run` (`make check`) on this design, in a fresh
clone with `../shared` beside it and an empty HOME: `signoff run` on every configuration, every
bench at tt, ss_cold, ss_hot and ff_hot, with 30 fixed-seed mismatch samples where a row asks for
them. fcmp, the fine comparator with its trim DAC, is drawn: every bench that holds it simulates
its extracted netlist (capacitance only). The other blocks are hand-drawn xschem schematics with
estimated wire loads. `signoff/fcmp.toml` ends SIGNOFF PASS and `signoff/orpsa.toml` SIGNOFF OPEN:
every row not met stands on `signoff/pending`, and the three planted faults (aux gates swapped,
trim search keeping the wrong decision, mid-tap wired to tap 15) are caught.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Code error, ten DC inputs after calibration, typical | at most 1 LSB | 0 LSB | tt | extracted fcmp | met |
| Code error, every corner | at most 1 LSB | 1 LSB | ss_cold, ss_hot, ff_hot | extracted fcmp | met |
| Code error, two mismatch samples (trim codes found: 16, 15) | at most 1 LSB | 1 LSB | ff_hot | extracted fcmp | met (own row) |
| Code error, controller outputs 0.1 ns after their edges | at most 1 LSB | 0 LSB | tt | extracted fcmp | met (own row) |
| Conversion at 25 MS/s, slow corners (stretch) | at most 1 LSB | 1 LSB | ss_cold, ss_hot | extracted fcmp | met |
| Fine offset after trim, 30 samples | at most 3.1 mV | 3.34 mV | ss_cold sample 10 | extracted | open |
| Fine offset after trim, 10 mV below the common mode, 30 samples | at most 3.1 mV | 3.81 mV | ss_cold sample 24 | extracted | open (own row) |
| Fine offset before trim, 30 samples (reported) | none | 22.6 mV | ss_hot | extracted | reported |
| Trim range, each end | at least 40 mV | 43.2 mV | ff_hot | extracted | met |
| Aux-gate settling error at the first firing | at most 0.2 mV | 0.12 mV | ss_cold | extracted | met (own row) |
| Fine comparator, near-trip firings raising both outputs | 0 | 0 | ss_cold | extracted | met (own row) |
| Coarse offset, 30 samples | at most 25 mV | 7.4 mV | tt, ss_cold, ss_hot | schematic | met |
| Coarse comparator, near-trip firings raising both outputs | 0 | 0 | ss_cold | schematic | met (own row) |
| Latches set in one bit with both comparator outputs high | at most 1 | 1 | every corner | schematic | met (own row) |
| Converter gain, sampled end input against the coarse MSB step | ±0.4 % | +0.66 % | ff_hot | extracted fcmp | open (own row) |
| Coarse step against eight fine steps | at most 0.5 % | 0.49 % | ss_cold | extracted fcmp | met (own row) |
| Track error after a 1.6 V step, 240 MHz | at most 1.56 mV | 0.27 mV | ss_hot | extracted fcmp | met (own row) |
| Track error after a 1.6 V step, 300 MHz | at most 1.56 mV | 1.29 mV | ss_hot | extracted fcmp | met (own row) |
| Input-referred noise, estimated from .noise | at most 2.0 mV | 0.59 mV | ss_hot | extracted fcmp | met |
| Power at 20 MS/s | at most 1.5 mW | analog part 0.42 mW | tt | extracted fcmp | open: controller share not built |
| SNDR near Nyquist, model (stretch 47 dB) | at least 44 dB | 48.40 dB | ss_hot | model | met (own runs, not the CI run) |
| Model against transistor codes | at most 1 LSB | 0 LSB | tt | model, extracted fcmp | met at tt (own run, not the CI run) |
| Controller outputs unknown after reset, Icarus | at most 0 | 0 | | RTL | met |
| Controller bench around the model, flow slack and routing | | | | | open: not built |
| fcmp: DRC, LVS, extraction, trim range at tt, ss_cold, ff_hot (`signoff/fcmp.toml`) | | | | extracted | SIGNOFF PASS |
| fcmp area (reported) | none | 72,242 um2 | | layout | reported |

The converter reads its ten codes exactly at tt. Elsewhere the end codes move by one: inward at
the cap-high corners (ss_cold reads 4 for 3, 230 for 231 and 251 for 252) and outward at ff_hot
(2, 28, 57 for 3, 29, 58 and 201, 232, 253 for 200, 231, 252), because about 95 fF of switch,
comparator and wire capacitance on X and Y does not follow the MIM corner, whose unit cell moves by
+25 % and -21 %. The cdac bench prints that gain directly: +0.08 % at tt, -0.47 % at ss_cold,
-0.38 % at ss_hot and +0.66 % at ff_hot. The counts (hold 167, dummy 16) centre it between the
corners, but the spread of about 1.1 % does not fit the ±0.4 % that keeps the end codes within
half an LSB (three attempts in `doc/failures.md`).

The fine offset after trim misses 3.1 mV in one of 30 samples at ss_cold (3.34 mV): the search
kept code 17 where the isolated trip points ask for 16. The likely cause, the decision history of
the search's five firings on the extracted comparator, is not isolated yet.

The analog power splits into 322 uW from VDDA, 57 uW from VREF and 36 uW from VTRIM (power bench,
tt, trim forced to code 16). The noise estimate is 0.18 mV from the sampling network, 0.04 mV from
the transfer and 0.56 mV from the fine comparator (7.6 nV/rtHz over a 91 ps integration).

## Real-number model

`model/` holds the converter in real numbers: one SystemVerilog module per analog block, wired as
the assembly wires them, around the controller's own RTL (`rtl/sar_ctrl.sv`, unchanged), which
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
difference as `agree_lsb`. Both were run here with `signoff sim`, once a corner, outside the CI
run of the results above:

| Corner | SNDR | SFDR | ENOB | Trim code | CPU |
|---|---|---|---|---|---|
| tt | 49.14 dB | 66.4 dB | 7.87 | 16 | 3.7 min |
| ss_cold | 48.78 dB | 62.2 dB | 7.81 | 16 | 3.5 min |
| ss_hot | 48.40 dB | 61.9 dB | 7.75 | 16 | 3.3 min |
| ff_hot | 48.65 dB | 67.8 dB | 7.79 | 16 | 3.6 min |

The CPU times are from a machine loaded with other simulations on every core; the arrays run
takes about two thirds of them. The agreement bench ran at tt only, twice (one convert run and
the model, 19 CPU-minutes), both times before the arrays run fired the fine comparator: the model
and the transistors read the same ten codes, and the final tt parameters give the same ten codes
again. The model's DC codes from each corner's final parameters (noise off, in Icarus alone) read
4, 30, 251 for 3, 29, 252 at ss_cold, 4, 230, 251 for 3, 231, 252 at ss_hot, and 2, 28, 253 for
3, 29, 252 at ff_hot. Against the transistor codes of the CI run above that is at most one code
apart at each corner, so the other corners are expected to meet the row, but their own transistor
runs were not made here.

`make sndr-transistors` ran once. The assembly, with the extracted fcmp, converted 64 samples of a
9.69 MHz sine at ss_cold and ss_hot (about 80 CPU-minutes each) and read 48.35 and 48.92 dB of
SNDR. It samples 1.81 ns after the model, whose controller has no output delay; with its sine
moved that much ahead, the model with noise off reads 49.03 and 48.73 dB, and 48 and 53 of the
64 codes are the same as the transistors', the rest one apart (`doc/sndr_transistors.md`).

`make budget` runs the sine at tt with one error source at a time:

| Source | SNDR alone | Error power above quantization |
|---|---|---|
| Quantization alone | 49.54 dB | |
| Sampling and transfer kT/C | 49.53 dB | 0.0002 LSB² |
| Comparator noise | 49.15 dB | 0.0075 LSB² |
| Residual offset after trim | 49.53 dB | 0.0002 LSB² |
| Transfer error (S1 pedestal, S2 gain and offset) | 49.41 dB | 0.0025 LSB² |
| DAC weights | 49.20 dB | 0.0066 LSB² |
| Track settling and charge sharing | 49.52 dB | 0.0003 LSB² |
| All | 49.14 dB | 0.0078 LSB² |

The fine comparator's 0.57 mV of noise and the DAC weights take most of the 0.4 dB. The coarse
MSB step is 398.7 mV at tt against eight fine MSB steps of 50.13 mV, so the code steps at the
coarse MSB transition by 1.3 mV (0.2 LSB) less than the others. An offset shows in the budget only
through clipping, since the spectrum leaves out DC. The error powers of the sources do not add up
to that of all of them together, because the gain errors of the pedestal, the coarse steps and the
transfer partly cancel.

## Layout

fcmp is drawn by `layout/fcmp.tcl` (notes in `doc/layout.md`): the main pair as a cross-quad with
dummies, the aux pair mirrored on the same axis, the latch halves mirrored about it, the string as
one row of equal res_high_po units with tap 16 in the middle, and the tree and the matched AUXN
chain below it. DRC is clean in Magic's full rules and the kit's KLayout deck, and LVS matches.
Each input carries 7.0 fF of extracted wiring.

![fcmp layout](doc/fcmp_layout.png)

## Crossings

`make crossings` ran each block's shortest bench and the converter bench once, unsampled, at
slow-cold with 1.98 V, fast-hot with 1.62 V and the two passive-against-transistor crossings
(`doc/crossings.md`). The converter read its ten codes within 1 LSB at all four, and every
comparator, trim and noise row held. The cdac bench's step ratio missed 0.5 % at slow-cold with
1.98 V (0.61 %), and the gain spread reached -0.77 % and +1.07 % with the passives against the
transistors; both stand on `signoff/pending`.

## CI time

The run above took 38 minutes on this machine's 8 cores and 227 CPU-minutes in all (user and
system time of `bash .ci/run` and everything it started), over the aim of 30 minutes and
180 CPU-minutes; a 2-core machine would need about two hours. The runs, each one ngspice thread:

| Bench | Runs | Mean a run | Longest | CPU in all |
|---|---|---|---|---|
| convert | 9 | 14.5 min | 15.6 min | 130 min |
| fine_trim | 124 | 25 s | 61 s | 52 min |
| cdac | 6 | 3.9 min | 4.3 min | 24 min |
| coarse_cmp | 121 | 4 s | 7 s | 7.5 min |
| noise | 1 | 6.6 min | | 6.6 min |
| power | 1 | 6.5 min | | 6.5 min |
| set_lockout | 4 | 11 s | 13 s | 0.7 min |
| logic | 1 | under 1 s | | |

The rest is the tests, netlists, layout, fcmp's DRC, LVS and extraction and the planted faults.

The model and agreement benches were not in that run. Measured alone with `signoff sim` on a
loaded machine, the model bench takes 3.3 to 3.7 CPU-minutes a corner and the agreement bench 19
at tt (its own convert run and the model's block runs, side by side), which adds about 90
CPU-minutes to a full CI run.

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
| `make budget` | the model's error budget at typical: the sine with one error source at a time |
| `make sndr-transistors` | the assembly on a 64-conversion sine beside the model at ss_cold and ss_hot, once, outside CI (about 80 CPU-minutes a corner); writes `doc/sndr_transistors.md` |

One bench at one corner runs as `signoff sim signoff/orpsa.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | one schematic and symbol per block, the gate cells (`inv_N_P`, `nand2_N_P`, `nand4_N_P`, `nor2_N_P`, `tgate_lvt_...`, named by their NMOS and PMOS widths), the DAC bit cell `cdac_latch`, the string unit `trim_unit` and the MIM array symbol `mim_units` |
| `layout/` | the Magic script that draws fcmp and the KLayout script that renders it |
| `spice/` | the hand-written assembly `orpsa_core.spice` and the controller's d_cosim subcircuit |
| `rtl/` | the SAR controller and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model, one module per analog block |
| `benches/` | ngspice benches and their Tcl drivers, the model's block runs and its Icarus testbench |
| `scripts/` | Tcl measurement scripts (raw file reader, code error, trip point, output words, spectrum) and the crossings and SNDR records |
| `tests/` | tcltest tests, the controller's testbench, planted faults in `tests/faults/`, and records in `tests/cases/` from their generator |
| `signoff/` | the sign-off configurations (`orpsa.toml`, `fcmp.toml`, the crossing corners, the records made outside CI), the locked limits and the open items |
| `doc/` | design review table, design failures, layout notes, the one-off schematic comparison and the crossings record |
