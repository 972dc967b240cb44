# SNDR of the transistor converter beside the model

Written by `make sndr-transistors` on 2026-12-21 from one unsampled run of each bench in `signoff/records/orpsa_records.toml`:

    signoff sim signoff/records/orpsa_records.toml sine_transistors sine_model --corner ss_cold,ss_hot -j 2 --out build/sine

Both see the same stimulus: a coherent sine of 31 periods in 64 conversions (9.69 MHz at 20 MS/s), -0.5 dBFS, running from reset, and the 64 conversions after the first two past calibration. The transistor run is the assembly with the extracted fcmp (`benches/sine.sp`). ngspice's devices make no noise in a transient, so the noise-off model is its like, and the noise-on model shows what noise adds. With 64 conversions the figures carry about 1 dB of uncertainty from the quantization pattern alone.

| Corner | View | SNDR (dB) | SFDR (dB) | ENOB |
|---|---|---|---|---|
| ss_cold | transistors | 48.35 | 54.99 | 7.739 |
| ss_cold | model, noise off | 50.26 | 57.93 | 8.056 |
| ss_cold | model, noise on | 50.05 | 56.88 | 8.021 |
| ss_cold | model, noise off, sampled 1.81 ns later | 48.79 | 59.19 | 7.812 |
| ss_hot | transistors | 48.92 | 57.38 | 7.835 |
| ss_hot | model, noise off | 49.18 | 56.48 | 7.877 |
| ss_hot | model, noise on | 48.31 | 57.76 | 7.732 |
| ss_hot | model, noise off, sampled 1.81 ns later | 48.71 | 56.21 | 7.798 |

The controller's outputs leave 1.5 ns after their edges in the assembly and at once in the model's RTL, so the two sample the sine at slightly different instants, and with 64 conversions that alone moves the SNDR of an ideal quantizer by about 1 dB. The two records' tones give the amplitude in codes and how much later the transistors sample; the model, run again with its sine that much ahead, then sees the same input at its sampling instants, and its codes are compared with the transistors' one by one.

| Corner | Amplitude, transistors | Amplitude, model | Transistors sample later by (ns) | Same code, aligned model | Largest difference (LSB) |
|---|---|---|---|---|---|
| ss_cold | 119.94 | 120.11 | 1.81 | 47 of 64 | 1 |
| ss_hot | 120.01 | 120.06 | 1.81 | 52 of 64 | 1 |
