# SNDR of the transistor converter beside the model

Written on 2026-12-21 from unsampled runs, made at commit 2ecc177, of the benches in `signoff/records/orpsa_records.toml`, which `make sndr-transistors` makes:

    signoff sim signoff/records/orpsa_records.toml sine_transistors sine_model --corner ss_cold,ss_hot -j 2 --out build/sine

Both see the same stimulus: a coherent sine of 31 periods in 64 conversions (9.69 MHz at 20 MS/s), -0.5 dBFS, running from reset, and the 64 conversions after the first two past calibration. The transistor run is the assembly with the extracted fcmp (`benches/sine.sp`). ngspice's devices make no noise in a transient, so the noise-off model is its like, and the noise-on model shows what noise adds. With 64 conversions the figures carry about 1 dB of uncertainty from the quantization pattern alone.

| Corner | View | SNDR (dB) | SFDR (dB) | ENOB |
|---|---|---|---|---|
| ss_cold | transistors | 49.22 | 57.32 | 7.884 |
| ss_cold | model, noise off | 49.17 | 57.68 | 7.875 |
| ss_cold | model, noise on | 48.69 | 57.14 | 7.795 |
| ss_cold | model, noise off, sampled 1.83 ns later | 49.33 | 57.22 | 7.903 |
| ss_hot | transistors | 49.11 | 57.72 | 7.865 |
| ss_hot | model, noise off | 49.43 | 57.35 | 7.918 |
| ss_hot | model, noise on | 49.05 | 56.62 | 7.855 |
| ss_hot | model, noise off, sampled 1.81 ns later | 48.20 | 55.67 | 7.715 |

The controller's outputs leave 1.5 ns after their edges in the assembly and at once in the model's RTL, so the two sample the sine at slightly different instants, and with 64 conversions that alone moves the SNDR of an ideal quantizer by about 1 dB. The two records' tones give the amplitude in codes and how much later the transistors sample; the model, run again with its sine that much ahead, then sees the same input at its sampling instants, and its codes are compared with the transistors' one by one.

| Corner | Amplitude, transistors | Amplitude, model | Transistors sample later by (ns) | Same code, aligned model | Largest difference (LSB) |
|---|---|---|---|---|---|
| ss_cold | 119.93 | 120.04 | 1.83 | 60 of 64 | 1 |
| ss_hot | 119.98 | 120.07 | 1.81 | 55 of 64 | 1 |
