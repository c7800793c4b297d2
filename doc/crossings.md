# Crossing runs

The corners of the sign-off configuration are tt, ss_cold and ff_hot. The skew corners and the
crossings of the supply and temperature ranges were run once outside CI with `make crossings`,
which runs every bench of the sign-off configuration, without mismatch samples, through
`signoff/crossings/crossings.toml`. That file includes the sign-off configuration and adds the
corners below. pixel, col_load and dds are simulated from their extracted layouts and every other
block from its schematic. The run is that of commit dd1a46d on this machine (7 min 34 s of wall
time on 8 cores, results in build/signoff/crossings).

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

Every locked row and every project row was met at every crossing, at 0 and 70 C where the row
asks for both. The read-noise stretch row (12 e-) is missed at three crossings. Each cell below is
the figure nearest its limit over the temperatures run at that crossing. The noise row comes from a
later run of the noise bench alone at the same crossings, after it was weighted over each
integration (finding T5), on the netlists of commit 3d9fe4b. The model row comes from a run of the
model bench alone at the crossings (run build/signoff/crossings_model, started on the code of commit 05375fe
before the model bench's last clean-up), whose transistor chain is the cg testbench of that corner.

| figure | ff_hot_low | fs_cold_high | fs_cold_low | sf_cold_low | sf_hot_high | ff_hot_res_high | ss_cold_res_low |
|---|---|---|---|---|---|---|---|
| loop_ac.pm_deg | 84.2 | 81.9 | 82.5 | 83.7 | 86.8 | 84.5 | 81.7 |
| loop_ac.ugf_hz | 99.4 | 105 | 97.4 | 93.8 | 104 | 96 | 116 |
| loop_ac.loop_gain_dc_db | 33.7 | 67.8 | 67.6 | 57.2 | 23.8 | 33.9 | 40.4 |
| loop_ac.vcont_v | 0.255 | 0.508 | 0.508 | 0.363 | 0.215 | 0.255 | 0.467 |
| pdbias.pd_bias_mv | 47 | 44.6 | 44.7 | 50.6 | 50.8 | 47 | 49.4 |
| pdbias.pdrep_mv | 0.703 | 0.232 | 0.174 | 1.62 | 1.78 | 0.765 | 2.55 |
| startup.settle_ms | 12.4 | 14.2 | 14.8 | 13.4 | 10.9 | 12.4 | 12.8 |
| startup.bias_start_ms | 0.836 | 0.591 | 0.652 | 0.582 | 0.735 | 0.653 | 0.668 |
| frame.reads_ok | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| frame.pair_f2_r0_mv | 1.68 | 0.792 | 1 | 0.723 | 1.88 | 1.97 | 0.733 |
| cg.cg_uv_per_e | 50.2 | 49.6 | 49.5 | 50.7 | 50.6 | 50.4 | 49.4 |
| cg.col_headroom_mv | 504 | 1.11e+03 | 524 | 249 | 839 | 1.12e+03 | 238 |
| cg.vrst_residual_mv | 0.073 | 0.028 | 0.034 | 0.049 | 0.055 | 0.078 | 0.031 |
| linearity.inl_pct | 0.436 | 0.462 | 0.454 | 0.36 | 0.439 | 0.465 | 0.46 |
| offset.offset_mv | -0.039 | -0.288 | -0.191 | 0.36 | -0.245 | 0.014 | -0.393 |
| noise.read_noise_e | 10.7 | 12.9 | 12.5 | 10.9 | 11.1 | 10.5 | 13.6 |
| model.cg_error_pct | 0.649 | 0.108 | 0.21 | 0.144 | 0.95 | 0.604 | 0.102 |
| reset_supply.fd_reset_level_v | 1.3 | 1.29 | 1.3 | 1.3 | 1.3 | 1.3 | 1.3 |
| reset_supply.reset_supply_sensitivity_v_per_v | -0.0127 | -0.00645 | -0.0293 | -0.0163 | -0.00654 | -0.00566 | -0.0273 |
| rst_ref_ac.pm_deg | 89.6 | 89.5 | 90 | 89.8 | 89.5 | 89.6 | 89.8 |
| rst_ref_startup.rst_ref_start_ms | 7.72 | 6.17 | 6.87 | 5.79 | 7.31 | 6.92 | 5.87 |
| power.total_uw | 43.2 | 50.9 | 39 | 38.6 | 56.6 | 50.8 | 45.6 |
| ls.ls_delay_ns | 3.65 | 3.25 | 3.66 | 3.95 | 3.27 | 2.93 | 4.11 |

## What the crossings found

- The first run of this set read one pixel of four at sf_cold_low. The frame's operating point had
  failed there and left the loop and the reset reference unsettled. The note
  column-frame-operating-point gives the cause and the fix, and the table is from the run after it.
- The loop's DC gain falls to 23.8 dB at sf_hot_high, where VCONT is 0.215 V, and to 33.7 dB at the
  fast corners at 70 C. The photodiode bias still holds within 50.8 mV, but the OTA's gain and floor
  budgets are missed (pending, ota-gain and ota-floor).
- PDREP reaches 2.55 mV at ss_cold_res_low at 70 C, over its 2 mV budget (pending, pdrep-error).
- Read noise is highest at fs_cold and ss_cold_res_low (12.5 to 13.6 e-), within the 20 e- row and
  over the 12 e- stretch row. The gate line's replica shot noise is 10 to 11 e- of it there.

The mismatch rows (pd_bias_mismatch, column_offset) were not run at the crossings.
