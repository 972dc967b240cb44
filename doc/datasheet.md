# ORPSA datasheet

8-bit, 20 MS/s two-step SAR ADC hard block for column readout, SKY130 1.8 V devices.

## What it is

ORPSA converts a 1.6 Vpp differential input at 0.8 V common mode into an 8-bit code every twelve
cycles of the chip's 240 MHz clock, from supplies of 1.62 to 1.98 V over -20 to 85 C. One converter
serves a group of column buffers of a high-frame-rate image sensor. It needs no amplifier: the
residue of the 4-bit coarse search passes to the fine array without attenuation and without charge
sharing (non-attenuated passive residue transfer; Huang, *High-speed and low-power pipelined SAR
ADCs with passive residue transfer and dynamic amplifier*, UT Dallas 2017, section 2.2). A 5-bit
fine search over twice the residue range absorbs coarse decision errors up to 50 mV. After reset the
controller shorts the fine comparator's inputs and binary-searches a 5-bit trim code for its
auxiliary input pair (the scheme of Park, Palaskas and Flynn, *A 4GS/s 4b Flash ADC in 0.18 um
CMOS*, ISSCC 2006, paper 31.3, figure 31.3.2), so the converter's offset is the fine comparator's
residual after trim.

## How it works

1. **Track and sample (cycles 8 to 2).** The bootstrapped switches S1 (bootsw_s) connect the input
   to the coarse array X; the transfer switches S2 (bootsw_t) hang the fine array Y on X. At edge 2
   S1 opens: X and Y hold the input.
2. **Coarse search (half-edges 2.5 to 5.5).** cmp_c fires four times. Each decision sets the
   selected bit's latch in cdac_c directly (no controller in the loop), which moves X by 400, 200,
   100 or 50 mV.
3. **Transfer (half-edge 6.5).** S2 opens on the falling clock edge; Y keeps the residue at unity
   gain.
4. **Fine search (half-edges 7.5 to 11.5).** fcmp fires five times; the first four set cdac_f's bit
   latches (50, 25, 12.5, 6.25 mV), the fifth goes to the controller only.
5. **Merge (edge 0).** The controller reads both latches of every bit: BH counts the bit's whole
   weight, BL nothing, neither or both half (as its capacitor halves are), and outputs
   D = clip(16C + F - 8, 0, 255) with DVALID. The coarse array is reset and X tracks again from
   edge 8 of the frame.
6. **Calibration.** After RST_N rises, or when TRIM_FORCE falls, the controller runs one tracking
   frame and five search frames with CAL high: fcmp's inputs are shorted, the AUXN side of its
   auxiliary pair sits half a string pitch off the mid-tap, and trim bit 4 down to bit 0 is tried
   from edge 1 of each frame (so the tree settles for 6.5 cycles) and kept or cleared on the
   majority of five firings at 7.5 to 11.5, exactly as in a conversion. CAL_DONE then rises at
   edge 0 and conversion starts. TRIM and TRIM_OUT take the searched code one cycle later, at
   edge 1. With TRIM_FORCE high the code on TRIM_IN is used and no search runs.

   The offset after trim holds for the code searched at the die temperature of use; the benches
   search and measure at one temperature. A code searched at -20 C and held while the die heats
   to 85 C can fail the 3.1 mV limit at the slow corner (one mismatch sample of five, extracted
   fcmp, ss at 1.62 V, in a run outside the benches). The chip therefore recalibrates after the
   die temperature moves: a TRIM_FORCE pulse that a CLK rising edge samples starts the tracking
   frame and the five search frames, and no conversion runs during them. If the synchronised
   pulse spans a frame's last cycle, one conversion on TRIM_IN's code comes first, so TRIM_IN
   should then hold TRIM_OUT's code.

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


| Block | Function | Drawn as |
|---|---|---|
| bootsw_s (2) | bootstrapped sampling switch S1 | xschem schematic |
| bootsw_t (2) | bootstrapped transfer switch S2, low off-capacitance | xschem schematic |
| cdac_c (both sides) | coarse array: weights 8, 4, 2, 1 of C_uc = 24 MIM units, each bit in halves, set-only bit latches with lockout | xschem schematic |
| cdac_f (both sides) | fine array: weights 8, 4, 2, 1 of one unit, hold capacitor, set-only bit latches | xschem schematic |
| cmp_c | StrongARM comparator, NAND SR latch, clock gate | xschem schematic |
| fcmp = cmp_f + trim_dac | StrongARM with an auxiliary pair of a quarter the main pair's width, CAL short, SR latch; resistor-string DAC (32 taps of res_high_po about 8 mV apart) with an LVT T-gate tree to AUXP and a matched chain to AUXN | xschem schematic and Magic layout (`layout/fcmp.tcl`), simulated extracted |
| sar_ctrl | frame counter, calibration search, merge, clock-gated register groups | SystemVerilog (`rtl/sar_ctrl.sv`) |

There is no feedback amplifier and no self-biased block in ORPSA: every analog block is a switch,
a capacitor array, a clocked comparator or a resistor string from the chip's references, so the
specification's stability and start-up rows do not apply. The converter bench starts every run
from a supply ramp, so power-up is exercised at every corner.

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

## Frame and calibration timing

One conversion takes twelve cycles of CLK (T = 4.17 ns at 240 MHz); edge k is the rising edge of
cycle k of the frame.

| Time | Conversion frame |
|---|---|
| edges 8 to 2 | SAMPLE high from edge 8 of the previous frame: X tracks the input (8.3 ns with S2 open, then with Y from edge 0) |
| edge 0 | XFER closes S2, the fine array is reset (RSTF), DOUT and DVALID of the previous frame |
| edge 2 | SAMPLE falls: the sampling instant |
| half-edges 2.5 to 5.5 | cmp_c fires on each falling CLK edge; SELC (raised at edges 2 to 5) lets the decision set coarse bit 8, 4, 2, 1 |
| half-edge 6.5 | XFER falls (a falling-edge register): the residue is held on Y |
| half-edges 7.5 to 11.5 | fcmp fires; SELF (edges 7 to 10) lets decisions 1 to 4 set fine bits 8, 4, 2, 1; the fifth goes to the controller only |
| edge 8 | RSTC resets the coarse array and SAMPLE rises: the next track starts |

| Frames after RST_N rises (or TRIM_FORCE falls) | Calibration |
|---|---|
| frame 0 | tracking frame; CAL rises at edge 7 |
| frames 1 to 5 | CAL high, SAMPLE and XFER low; trim bit 4 to 0 tried from edge 1 (TRIM takes the previous frame's fifth decision there); fcmp fires at 7.5 to 11.5; majority of five keeps or clears the bit; in frame 5 X tracks from edge 8 |
| after frame 5 | conversion frames, CAL low; CAL_DONE rises at edge 0 of the first, and TRIM and TRIM_OUT take the searched code at its edge 1 |

The analog core is clocked by CLK_ANALOG, CLK through the controller's clock tree at its registers'
level, and the edges above are CLK_ANALOG's. The controller's outputs are bounded to 1.5 ns after
its edge by the flow's SDC; the benches drive them through d_cosim with that delay after the
core's clock, and the tree's latency from CLK (`ttree`) is 0 in them, since it moves core and
controller alike.

## Figures

Unless a line says otherwise, every figure below comes from one run of `bash .ci/run`
(`make check`, which runs `signoff run` on every configuration in `signoff/`) on commit
6ddb0ad, in a fresh clone with an empty HOME; it exited 0 with `signoff/fcmp.toml` SIGNOFF PASS
and `signoff/orpsa.toml` SIGNOFF OPEN (README, "Results"). The view says what was simulated: "transistors"
is the converter or block at transistor level, with fcmp (fine comparator, switch tree and trim
string) as its extracted layout (capacitance only) and the other blocks as their xschem schematics
with estimated wire loads; "extracted" is fcmp alone from its layout; "model" is the real-number
SystemVerilog model, parameterised at each corner from block runs of those same netlists; "routed"
is the controller after the stock OpenROAD flow. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C,
resistors and MIM high), ss_hot (1.62 V, 85 C, high), ff_hot (1.98 V, 85 C, low).

| Row | Limit | Worst | Where | View | Run (bench) | Status |
|---|---|---|---|---|---|---|
| Code error, ten DC inputs at code centres after calibration | at most 1 LSB | 0 LSB at tt; 1 LSB at ss_cold, ss_hot, ff_hot | ss_cold, ss_hot, ff_hot | transistors | convert | met |
| Fine comparator offset after trim, 30 samples, code searched at the corner's temperature (item 6: recalibrate when the die temperature moves) | at most 3.1 mV | 2.16 mV | ss_cold sample 1 | extracted | fine_trim | met |
| Fine comparator offset before trim, 30 samples (reported) | none | 18.6 mV | ss_hot | extracted | fine_trim | reported |
| Coarse comparator offset, untrimmed, 30 samples | at most 25 mV | 7.4 mV | tt | schematic | coarse_cmp | met |
| Trim range, each end | at least ±40 mV | 43.2 mV | ff_hot | extracted | fine_trim | met |
| Input-referred noise, estimated from .noise | at most 2.0 mV rms | 0.61 mV | ss_hot (the only corner judged) | transistors | noise | met |
| SNDR, near-Nyquist sine, -0.5 dBFS, 1024 samples | at least 44 dB (stretch 47) | 48.46 dB | ss_hot | model | model | met, stretch met |
| Model against transistor codes, ten DC inputs, noise off | at most 1 LSB | 1 LSB | ss_cold, ss_hot, ff_hot | model and transistors | agreement | met |
| Power at 20 MS/s | at most 1.5 mW | 1.377 mW | tt | transistors and routed | power | met |
| Conversion at 25 MS/s (stretch) | at most 1 LSB | 1 LSB | ss_cold, ss_hot | transistors | convert at 300 MHz | met |
| Controller bench around the model | 0 failures | 0 of 1395 checks | | model and RTL | logic | met |
| Controller outputs unknown after reset, Icarus | 0 | 0 | | RTL | logic | met |
| Controller, worst setup slack, slow and fast, 5 % derate, from CLK_ANALOG | at least 0 ns | +0.038 ns | ss_n40C_1v60 | routed | flow | met |
| Controller, worst hold slack | at least 0 ns | +0.022 ns | ff_n40C_1v95 | routed | flow | met |
| Controller, detailed routing violations | 0 | 0 | | routed | flow | met |
| fcmp area (reported) | none | 70,817 um² | | layout | sign-off's area | reported |

Every row at every corner, as that run printed it, is in [`corner_table.md`](corner_table.md),
generated from the run's `values.csv` by `scripts/corner_table.tcl`.

### Codes read by the converter

The convert bench drives ten DC inputs at code centres through 200 ohm after calibration. Codes
read at each corner, with the ideal code first (the ones that differ are marked):

| Ideal | 3 | 29 | 58 | 95 | 127 | 144 | 171 | 200 | 231 | 252 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 29 | 58 | 95 | 127 | 144 | 171 | 200 | 231 | 252 |
| ss_cold | **4** | 29 | 58 | 95 | 127 | 144 | 171 | **199** | **230** | **251** |
| ss_hot | 3 | 29 | 58 | 95 | 127 | 144 | 171 | **199** | **230** | **251** |
| ff_hot | **2** | **28** | **57** | **94** | 127 | 144 | 171 | 200 | **232** | **253** |
| model, noise off, tt | 3 | 29 | 58 | 95 | 127 | 144 | 171 | 200 | 231 | 252 |
| model, noise off, ss_hot | 3 | 29 | 58 | 95 | **126** | 144 | 171 | **199** | **230** | **251** |

The end codes move inward at the slow, cap-high corners and outward at ff_hot: about 95 fF of
switch, comparator and wire capacitance on X and Y does not follow the MIM corner (+25 % and -21 %
on the unit cell), so the sampled span moves against the coarse step. The cdac bench prints that
gain: +0.07 % at tt, -0.48 % at ss_cold, -0.38 % at ss_hot and +0.66 % at ff_hot (own row
converter_gain, ±0.4 %, out of reach after three attempts; `doc/failures.md`). Every code is
within the specification's 1 LSB at every corner. The model reads the transistors' codes within 1
LSB at every corner (bench agreement), the same ten at tt.

### The model's SNDR against the transistors

`make sndr-transistors` ran the assembly (fcmp extracted) on a coherent sine of 31 periods in 64
conversions, -0.5 dBFS, at ss_cold and ss_hot once, outside CI, at commit 2ecc177: 49.22 dB and
49.11 dB. The model on the same 64 conversions read 48.69 and 49.05 dB with noise on. ngspice's
devices are silent in a transient, so the like of the transistor run is the model with noise off,
with its sampling instants moved 1.81-1.83 ns later to match the transistor benches' controller
delay: 49.33 and 48.20 dB, within 1 dB of the transistors, with 60 and 55 of the 64 codes the
same and the others one apart (`doc/sndr_transistors.md`).

### Error budget

From `make budget` (outside CI, at commit 6ddb0ad): the model's sine at ss_hot, the corner with the lowest SNDR, run
once with each error source alone. Error power is the noise and distortion power of the record in
LSB², and "above quantization" what the source adds to the quantization-only record.

| Source | SNDR with it alone | Error power | Above quantization |
|---|---|---|---|
| Quantization alone | 49.54 dB | 0.0806 LSB² | |
| Sampling and transfer kT/C | 49.53 dB | 0.0808 LSB² | 0.0002 LSB² |
| Comparator noise | 49.15 dB | 0.0880 LSB² | 0.0075 LSB² |
| Residual offset after trim | 49.39 dB | 0.0833 LSB² | 0.0027 LSB² |
| Transfer error (S1 pedestal, S2 gain and offset) | 49.37 dB | 0.0837 LSB² | 0.0031 LSB² |
| DAC weights | 48.94 dB | 0.0925 LSB² | 0.0120 LSB² |
| Track settling and charge sharing | 49.51 dB | 0.0810 LSB² | 0.0005 LSB² |
| All together | 48.46 dB | 0.1033 LSB² | 0.0228 LSB² |

The DAC weights take the largest share: the arrays run fires the fine comparator through each
fine phase and lets it set the fine bits, as in a conversion, and the coarse MSB's measured weight
leaves the step at code 127/128 in the DNL. Noise is an estimate: ngspice's devices are silent in
a transient, and the model's comparator noise comes from the noise bench's .noise analysis.

### Power

From bench power at tt, 20 MS/s: the analog part from a transistor run of three conversion frames
with the trim forced to code 16 and a DC input near a quarter of full scale, and the controller
from OpenSTA on its routed netlist at tt_025C_1v80 with the activity of an Icarus run of the RTL
converting a near-Nyquist sine (`flow/power.sh`).

| Supply and block | Power |
|---|---|
| VDDA: comparators, switch boosters, DAC drivers, trim tree | 323.4 uW |
| VREF: the capacitor arrays | 57.5 uW |
| VTRIM: the trim string | 36.0 uW |
| VDDD: controller clock tree, CLK_ANALOG's gate included | 386.5 uW |
| VDDD: controller registers | 355.6 uW |
| VDDD: controller logic | 218.4 uW |
| Total | 1.377 mW (limit 1.5 mW) |

The controller takes 0.96 mW against the architecture's 0.45 mW budget (R8, open): the registers
on ungated nets take about 11 uW each, the tree builder pads the ungated branch with delay buffers
to meet the gated groups, and CLK_ANALOG's gate drives the core's clock every cycle.

### Area

| Part | Area | Source |
|---|---|---|
| fcmp (cmp_f with trim_dac) | 70,817 um² (475.2 x 148.9 um) | drawn: `layout/fcmp.tcl`, bounding box |
| coarse and fine arrays, 1,116 MIM units of 1.5 x 1.5 um | about 6,500 um² | estimated: units on a 2.4 um pitch |
| boot capacitors, 2 x 15 x 15 and 2 x 12 x 12 um | about 800 um² | estimated, with spacing |
| switches, cmp_c, bit latches and drivers | about 2,000 um² | estimated from their device areas with wiring |
| controller | 5,381 um² of cells (57 % utilization) | routed: bench `flow`, the final report of the stock flow |
| total | about 89,000 um² (0.09 mm²) | the sum; fcmp dominates because its string is a row of 66 units over a narrow comparator |

## Curves

The trim curve of the extracted fcmp (`make trim-curve`, outside CI, unsampled): input-referred
trip point against trim code at tt, ss_cold and ff_hot, with the mid-code trip and the ±40 mV range
the specification asks for. The step grows toward code 31; the nearer end is code 0 at every
corner (47.4, 53.4 and 43.0 mV).

![trim curve](trim_curve.png)

The model's output spectrum at ss_hot (`make datasheet-records`, outside CI, at commit 6ddb0ad): 1024 conversions of
a -0.5 dBFS sine at 9.941 MHz (bin 509), noise on, block parameters from that corner's runs.

![spectrum](spectrum.png)

DNL and INL of the model at ss_hot from the code histogram of a slow ramp (8192 conversions from
-0.51 to +0.51 of the full scale, 31.6 a code, noise on). The step at code 127/128 is the coarse
MSB's measured weight against the fine weights.

![linearity](linearity.png)

The fcmp layout (`make layout-png`): the string and tree across the top, the comparator on the
axis below, the aux nets coming down in metal5 over a VSSA plate.

![fcmp layout](fcmp_layout.png)

## Not met, and not built

The sign-off ends SIGNOFF OPEN: every row not met stands on `signoff/pending` with its figure and
reason. In short: the controller takes 0.96 mW against the architecture's 0.45 mW budget (R8;
the total meets its limit); the converter's gain spread over corners misses the own ±0.4 % row
(1.1 % of spread); the crossings' step ratio misses the own 0.5 % row at ss_cold with 1.98 V
(0.60 %); and CI takes more than its 180 CPU-minute aim. Each stands after three recorded
attempts (`doc/failures.md`).
