# Crossings

Written by `make crossings` on 2026-12-21 from one unsampled run of each bench, made at commit 2ecc177, at the crossing corners of `signoff/crossings/orpsa_crossings.toml`:

    signoff sim signoff/crossings/orpsa_crossings.toml coarse_cmp fine_trim cdac noise convert --corner ss_cold_1v98,ff_hot_1v62,ss_cold_passives_low,ff_hot_passives_high -j 3 --out build/crossings

Worst value of each row over the crossing corners, as signoff reports it (misses included):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code error, ten DC inputs at code centres after calibration | at most 1 | 1 | LSB | ss_cold_1v98 | 1 | 1 | met on the schematic |
| Fine comparator offset after trim, no mismatch | at most 3.1 | 1.4062 | mV | ff_hot_passives_high | 1.0312 | 1.4062 | met |
| Trim range, input-referred, each end | at least 40 | 42.734 | mV | ff_hot_passives_high | 42.734 | 53.047 | met |
| Aux-gate settling error at the first firing | at most 0.2 | 0.0893 | mV | ss_cold_1v98 | 0.0439 | 0.0893 | met |
| Coarse comparator offset, no mismatch | at most 25 | 0.125 | mV | ss_cold_1v98 | 0.125 | 0.125 | met on the schematic |
| Coarse comparator, CLK falling to output, 1 mV either side of the trip point (plan: 1.2 ns) | at most 1.2 | 0.93398 | ns | ss_cold_passives_low | 0.42814 | 0.93398 | met on the schematic |
| Input-referred noise, estimated from .noise | at most 2 | 0.71593 | mV | ff_hot_passives_high | 0.50181 | 0.71593 | met on the schematic |
| Coarse step against eight fine steps | at most 0.5 | 0.59764 | % | ss_cold_1v98 | 0.30627 | 0.59764 | missed on the schematic |
| Gain error, sampled end input against the coarse MSB step, signed | at least -0.4, at most 0.4 | 1.0738 | % | ss_cold_passives_low | -0.77417 | 1.0738 | missed on the schematic |
| Track error at the sampling instant after a 1.6 V differential step | at most 1.56 | 0.11891 | mV | ss_cold_1v98 | 0.012585 | 0.11891 | met on the schematic |

Every value by corner:

| Row | Corner | Value | Unit | View |
|---|---|---|---|---|
| code_error | ss_cold_1v98 | 1.0 | LSB | schematic |
| code_error | ff_hot_1v62 | 1.0 | LSB | schematic |
| code_error | ss_cold_passives_low | 1.0 | LSB | schematic |
| code_error | ff_hot_passives_high | 1.0 | LSB | schematic |
| fine_offset_trimmed | ss_cold_1v98 | 1.0312 | mV | configured |
| fine_offset_trimmed | ff_hot_1v62 | 1.2188 | mV | configured |
| fine_offset_trimmed | ss_cold_passives_low | 1.2188 | mV | configured |
| fine_offset_trimmed | ff_hot_passives_high | 1.4062 | mV | configured |
| trim_range | ss_cold_1v98 | 51.641 | mV | configured |
| trim_range | ff_hot_1v62 | 44.609 | mV | configured |
| trim_range | ss_cold_passives_low | 53.047 | mV | configured |
| trim_range | ff_hot_passives_high | 42.734 | mV | configured |
| aux_settling | ss_cold_1v98 | 0.0893 | mV | configured |
| aux_settling | ff_hot_1v62 | 0.0439 | mV | configured |
| aux_settling | ss_cold_passives_low | 0.055 | mV | configured |
| aux_settling | ff_hot_passives_high | 0.0834 | mV | configured |
| coarse_offset | ss_cold_1v98 | 0.125 | mV | schematic |
| coarse_offset | ff_hot_1v62 | 0.125 | mV | schematic |
| coarse_offset | ss_cold_passives_low | 0.125 | mV | schematic |
| coarse_offset | ff_hot_passives_high | 0.125 | mV | schematic |
| coarse_delay | ss_cold_1v98 | 0.752542 | ns | schematic |
| coarse_delay | ff_hot_1v62 | 0.511569 | ns | schematic |
| coarse_delay | ss_cold_passives_low | 0.933985 | ns | schematic |
| coarse_delay | ff_hot_passives_high | 0.428145 | ns | schematic |
| noise | ss_cold_1v98 | 0.56723252413 | mV | schematic |
| noise | ff_hot_1v62 | 0.65547029575 | mV | schematic |
| noise | ss_cold_passives_low | 0.50181037552 | mV | schematic |
| noise | ff_hot_passives_high | 0.71593484985 | mV | schematic |
| cdac_ratio_error | ss_cold_1v98 | 0.597635 | % | schematic |
| cdac_ratio_error | ff_hot_1v62 | 0.497856 | % | schematic |
| cdac_ratio_error | ss_cold_passives_low | 0.306269 | % | schematic |
| cdac_ratio_error | ff_hot_passives_high | 0.400866 | % | schematic |
| converter_gain | ss_cold_1v98 | -0.461899 | % | schematic |
| converter_gain | ff_hot_1v62 | 0.73594 | % | schematic |
| converter_gain | ss_cold_passives_low | 1.07382 | % | schematic |
| converter_gain | ff_hot_passives_high | -0.77417 | % | schematic |
| track_settling | ss_cold_1v98 | 0.1189076 | mV | schematic |
| track_settling | ff_hot_1v62 | 0.01258485 | mV | schematic |
| track_settling | ss_cold_passives_low | 0.01572362 | mV | schematic |
| track_settling | ff_hot_passives_high | 0.1139887 | mV | schematic |
