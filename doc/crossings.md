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

## The filtered loop

After the loop was compensated at VLOOP, the gate line filtered, and the reset reference given its filtered follower, the benches those changes touch ran again at the seven crossings, outside CI: `signoff sim signoff/crossings/crossings.toml loop_ac loop_ac_small filter startup pdbias noise` on commit 40b0bbb's netlists (3 min 21 s of wall time on 8 cores, results in build/signoff/crossings_loop). pixel, col_load and dds are extracted and every other block is a schematic. Every row of those benches was met at every crossing and temperature that ran. One pdbias run (fs_cold_high at 0 C) hit its time-out while every run went at once. Run alone afterwards it took about 80 s and gave 44.8 mV, and that case is recorded in signoff/pending as pdbias-runtime. Each cell is the figure nearest its limit over the temperatures run.

| crossing | loop_ac pm (deg) | loop_ac_small pm (deg) | R_F (MOhm) | settle (ms) | bias start (ms) | filter DC error (mV) | bypass step (mV) | pd_bias (mV) | read noise (e-) | row noise (e-) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 71.7 | 71.7 | 479 | 14.6 | 0.75 | -0.072 | -0.051 | 46.9 | 5.76 | 0.36 |
| fs_cold_high | 67.3 | 67.3 | 485 | 16.9 | 0.61 | -0.076 | -0.056 | 44.8 | 5.95 | 0.36 |
| fs_cold_low | 68.5 | 68.5 | 515 | 17.6 | 0.67 | -0.080 | -0.048 | 44.8 | 5.93 | 0.35 |
| sf_cold_low | 71.5 | 71.5 | 402 | 16.1 | 0.64 | -0.063 | -0.050 | 50.7 | 5.91 | 0.62 |
| sf_hot_high | 74.7 | 74.7 | 405 | 13.0 | 0.76 | -0.060 | -0.058 | 50.9 | 5.90 | 0.64 |
| ff_hot_res_high | 74.2 | 74.2 | 484 | 14.9 | 0.63 | -0.072 | -0.055 | 46.9 | 5.51 | 0.35 |
| ss_cold_res_low | 64.0 | 64.0 | 396 | 14.9 | 0.61 | -0.062 | -0.050 | 49.4 | 6.52 | 0.36 |

The read noise is 4.9 to 6.5 e- over the crossings and both temperature ends, so the 12 e- stretch row that three crossings missed before is met at all of them, and so is the 8 e- project row. The frame-store readout's noise is 5.5 to 7.5 e-. The phase margin into any load from 1/256 to twice the array's line (benches/record_pm_load.sp) varied by under 0.003 deg from the figures above at every crossing, in a run of the record bench through a scratch configuration (note loop-gate-line-filter).
