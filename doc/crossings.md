# Crossing runs

The corners of the sign-off configuration are tt, ss_cold and ff_hot. The skew corners and the
crossings of the supply and temperature ranges were run once outside CI, with `make crossings`,
on the schematic netlists of this landing. That target runs the shortest bench of each block
(loop_ac and pdbias for the loop, ls for the level shifters, cg and offset for the column and
rst_ref) through `signoff/crossings/crossings.toml`, whose corners are below.

| corner | process | VDDA | VDDD | temp | what it stresses |
|---|---|---|---|---|---|
| ff_hot_low | ff | 3.0 V | 1.62 V | 70 C | fast devices at the low supply |
| fs_cold_high | fs | 3.6 V | 1.62 V | 0 C | level-shifter pull-down against its latch |
| fs_cold_low | fs | 3.0 V | 1.62 V | 0 C | top of VCONT |
| sf_cold_low | sf | 3.0 V | 1.62 V | 0 C | column headroom |
| sf_hot_high | sf | 3.6 V | 1.98 V | 70 C | bottom of VCONT |
| ff_hot_res_high | ff, high res and cap | 3.6 V | 1.98 V | 70 C | fast transistors against slow passives |
| ss_cold_res_low | ss, low res and cap | 3.0 V | 1.62 V | 0 C | slow transistors against fast passives |

## Results

Every row of the crossing configuration was met. The figures are from that run.

| corner | pm_deg | ugf_hz | loop gain (dB) | vcont_v | pd_bias_mv | ls_delay_ns | cg_uv_per_e | FD after reset (V) | COL headroom (mV) | dark offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 82.7 | 101.9 | 57.8 | 0.376 | 44.2 | 3.38 | 51.8 | 1.38 | 342 | -0.47 |
| ff_hot_low | 84.6 | 91.1 | 35.8 | 0.255 | 46.9 | 3.65 | 52.9 | 1.25 | 293 | -0.29 |
| fs_cold_high | 80.0 | 131.3 | 67.8 | 0.508 | -44.6 | 3.25 | 51.0 | 1.48 | 662 | -0.31 |
| fs_cold_low | 80.4 | 125.5 | 67.7 | 0.508 | -44.7 | 3.66 | 50.2 | 1.13 | 411 | -0.51 |
| sf_cold_low | 85.5 | 68.9 | 57.2 | 0.363 | 45.6 | 3.95 | 53.1 | 1.23 | 39 | -0.41 |
| sf_hot_high | 87.2 | 82.4 | 26.5 | 0.214 | 50.4 | 3.27 | 54.3 | 1.63 | 268 | -0.22 |
| ff_hot_res_high | 85.1 | 84.6 | 36.1 | 0.255 | 46.9 | 2.93 | 53.7 | 1.61 | 572 | -0.05 |
| ss_cold_res_low | 81.1 | 124.3 | 40.2 | 0.467 | -43.9 | 4.11 | 50.6 | 1.15 | 105 | -0.46 |

VCONT spans 0.214 V (sf_hot_high) to 0.508 V (fs_cold), as the plan expected. Three figures sit
outside the budgets although no row fails:

- f_u falls to 69 Hz at sf_cold_low, under the 80 Hz budget, which slows the loop's settling there.
  The startup bench was not run at that corner.
- At sf_hot_high the loop gain is 26.5 dB and VCONT sits 29 mV under the OTA floor as pdbias
  estimates it (the folding node plus 3 kT/q). The photodiode bias still holds to 50.4 mV.
- At sf_cold_low the column keeps only 39 mV of headroom at reset.

Not run at these corners: frame, startup, noise, linearity, power and the mismatch samples.
