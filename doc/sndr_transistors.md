# SNDR of the transistor converter beside the model

Written on 2026-12-21 from unsampled runs of the benches in `signoff/records/orpsa_records.toml`, which `make sndr-transistors` makes:

    signoff sim signoff/records/orpsa_records.toml sine_transistors sine_model --corner ss_cold,ss_hot -j 2 --out build/sine, then, after the arrays run came to fire the fine comparator, the model alone again: signoff sim signoff/records/orpsa_records.toml sine_model --corner ss_cold,ss_hot -j 2 --out build/sine_model_v2

Both see the same stimulus: a coherent sine of 31 periods in 64 conversions (9.69 MHz at 20 MS/s), -0.5 dBFS, running from reset, and the 64 conversions after the first two past calibration. The transistor run is the assembly with the extracted fcmp (`benches/sine.sp`). ngspice's devices make no noise in a transient, so the noise-off model is its like, and the noise-on model shows what noise adds. With 64 conversions the figures carry about 1 dB of uncertainty from the quantization pattern alone.

| Corner | View | SNDR (dB) | SFDR (dB) | ENOB |
|---|---|---|---|---|
| ss_cold | transistors | 48.35 | 54.99 | 7.739 |
| ss_cold | model, noise off | 50.26 | 57.93 | 8.056 |
| ss_cold | model, noise on | 49.94 | 56.80 | 8.003 |
| ss_cold | model, noise off, sampled 1.81 ns later | 49.03 | 57.20 | 7.852 |
| ss_hot | transistors | 48.92 | 57.38 | 7.835 |
| ss_hot | model, noise off | 49.16 | 57.17 | 7.873 |
| ss_hot | model, noise on | 48.25 | 58.76 | 7.723 |
| ss_hot | model, noise off, sampled 1.81 ns later | 48.73 | 57.67 | 7.802 |

The controller's outputs leave 1.5 ns after their edges in the assembly and at once in the model's RTL, so the two sample the sine at slightly different instants, and with 64 conversions that alone moves the SNDR of an ideal quantizer by about 1 dB. The two records' tones give the amplitude in codes and how much later the transistors sample; the model, run again with its sine that much ahead, then sees the same input at its sampling instants, and its codes are compared with the transistors' one by one.

| Corner | Amplitude, transistors | Amplitude, model | Transistors sample later by (ns) | Same code, aligned model | Largest difference (LSB) |
|---|---|---|---|---|---|
| ss_cold | 119.94 | 120.11 | 1.81 | 48 of 64 | 1 |
| ss_hot | 120.01 | 120.03 | 1.81 | 53 of 64 | 1 |
