# Loop records

The common-gate loop holds the replica photodiode at 0 V on its own node VLOOP, and the gate line of the whole array, 65,536 CG gates or about 594 pF at tt, hangs from VLOOP through the gate-line filter as VCONT. These records give the datasheet its loop curves: loop gain and phase, phase margin against the gate-line load, photodiode bias against photocurrent, and start-up. They are too long for CI, and none of them is a sign-off row.

## How they were made

Every figure below comes from one run of `tclsh scripts/records.tcl loop`, the command of `make records`. The script writes `build/records/loop.toml`, a copy of the sign-off configuration with the four record benches added, so that pixel and col_load are simulated from their extracted layouts exactly as in sign-off, and replica, ota, bias and filter from their schematics. The run is that of commit 40b0bbb, after the loop was compensated at VLOOP. Each bench runs under `signoff sim` at tt, ss_cold and ff_hot without mismatch samples. The curves go to CSV files under `build/records/loop/` (generated, not committed), and the tables here are those of `build/records/loop/summary.md` from the same run.

| bench | curve | corners | CSV |
|---|---|---|---|
| record_loop_gain | loop gain and phase, 0.01 Hz to 100 kHz | tt, ss_cold, ff_hot | loop_gain_CORNER.csv |
| record_pm_load | phase margin at 19 gate-line loads | tt, ss_cold, ff_hot | pm_load_CORNER.csv |
| record_pd_bias | photodiode bias at ten photocurrents | tt, ss_cold, ff_hot, each at 0 and 70 C | pd_bias_CORNER_TEMPc.csv |
| record_startup | VDDA, VCONT, PDREP and bias current against time | tt | startup_tt.csv |

## Loop gain and phase margin

The loop is broken at the OTA's inverting input with a series voltage probe and a shunt current probe (Tian's method), as in loop_ac, with the slew boost off. The load is the three-section gate line with 65,536 times the extracted pixel's VCONT capacitance at that corner, behind the filter, which is open.

| corner | phase margin (deg) | unity gain (Hz) | DC loop gain (dB) | C_GL (pF) | VCONT (V) |
|---|---|---|---|---|---|
| tt | 68.9 | 313 | 52.0 | 594 | 0.376 |
| ss_cold | 72.0 | 258 | 39.3 | 607 | 0.467 |
| ff_hot | 66.8 | 390 | 31.4 | 582 | 0.255 |

At every corner the phase margin is that of the sign-off run's loop_phase_margin row. The compensation capacitor on VLOOP sets the unity gain near 300 Hz, and the filter's corner (0.55 to 0.65 Hz) lies far below it, so the line does not reach the loop there.

## Phase margin against gate-line load

Only the line's capacitance was scaled, in half-octave steps from 1/256 of the array's line to twice it. The line's 3 kOhm was kept.

| share of the array's line | tt C_GL (pF) | tt PM (deg) | ss_cold C_GL (pF) | ss_cold PM (deg) | ff_hot C_GL (pF) | ff_hot PM (deg) |
|---|---|---|---|---|---|---|
| 1/256 | 2.32 | 68.9 | 2.37 | 72.0 | 2.27 | 66.8 |
| 1/181 | 3.28 | 68.9 | 3.35 | 72.0 | 3.21 | 66.8 |
| 1/128 | 4.64 | 68.9 | 4.74 | 72.0 | 4.55 | 66.8 |
| 1/90.5 | 6.56 | 68.9 | 6.70 | 72.0 | 6.43 | 66.8 |
| 1/64 | 9.28 | 68.9 | 9.48 | 72.0 | 9.09 | 66.8 |
| 1/45.3 | 13.1 | 68.9 | 13.4 | 72.0 | 12.9 | 66.8 |
| 1/32 | 18.6 | 68.9 | 19.0 | 72.0 | 18.2 | 66.8 |
| 1/22.6 | 26.3 | 68.9 | 26.8 | 72.0 | 25.7 | 66.8 |
| 1/16 | 37.1 | 68.9 | 37.9 | 72.0 | 36.4 | 66.8 |
| 1/11.3 | 52.5 | 68.9 | 53.6 | 72.0 | 51.4 | 66.8 |
| 1/8 | 74.3 | 68.9 | 75.9 | 72.0 | 72.7 | 66.8 |
| 1/5.66 | 105 | 68.9 | 107 | 72.0 | 103 | 66.8 |
| 1/4 | 149 | 68.9 | 152 | 72.0 | 145 | 66.8 |
| 1/2.83 | 210 | 68.9 | 215 | 72.0 | 206 | 66.8 |
| 1/2 | 297 | 68.9 | 303 | 72.0 | 291 | 66.8 |
| 1/1.41 | 420 | 68.9 | 429 | 72.0 | 411 | 66.8 |
| 1 | 594 | 68.9 | 607 | 72.0 | 582 | 66.8 |
| 1.41 | 840 | 68.9 | 858 | 72.0 | 823 | 66.8 |
| 2 | 1188 | 68.9 | 1214 | 72.0 | 1164 | 66.8 |

The phase margin does not move with the load, to the digit printed, from one column's share of the line to twice the array's, because the loop's unity gain is set by the compensation capacitor on VLOOP and the line sits behind the filter. Before the filter, 60 deg needed at least 112 pF on VCONT, and the margin fell to 31 deg near 1/90 of the line (note loop-gate-line-filter).

## Photodiode bias against photocurrent

Ten pixels with photocurrents spaced evenly in log from 1 to 20 pA hang on the loop's gate line. Each FD is held at 0.8 V (mid swing) through its reset device, and the rows are selected onto one column load, as in pdbias. The figure is the PD node's voltage at the operating point, positive for reverse bias.

| photocurrent (pA) | tt, 3.3 V, 0 C (mV) | tt, 3.3 V, 70 C (mV) | ss, 3.0 V, 0 C (mV) | ss, 3.0 V, 70 C (mV) | ff, 3.6 V, 0 C (mV) | ff, 3.6 V, 70 C (mV) |
|---|---|---|---|---|---|---|
| 1.00 | 42.9 | 46.6 | 42.6 | 49.5 | 43.0 | 46.8 |
| 1.39 | 34.7 | 37.9 | 34.3 | 40.6 | 34.9 | 38.2 |
| 1.95 | 26.3 | 29.0 | 25.7 | 31.6 | 26.6 | 29.5 |
| 2.71 | 17.6 | 19.8 | 16.9 | 22.3 | 18.0 | 20.5 |
| 3.79 | 8.58 | 10.5 | 7.71 | 12.8 | 9.12 | 11.2 |
| 5.28 | -0.782 | 0.893 | -1.80 | 3.00 | -0.116 | 1.77 |
| 7.37 | -10.5 | -8.97 | -11.7 | -7.04 | -9.70 | -7.95 |
| 10.3 | -20.6 | -19.1 | -21.9 | -17.4 | -19.6 | -17.9 |
| 14.3 | -31.1 | -29.6 | -32.6 | -28.0 | -30.0 | -28.3 |
| 20.0 | -41.9 | -40.4 | -43.6 | -39.1 | -40.6 | -38.9 |

The bias falls by about 20 mV for each doubling of the photocurrent, as a CG in weak inversion should, and crosses 0 V near 5 pA (between 3.8 and 7.4 pA over the corners and temperatures). The span from 1 to 20 pA is 84 to 89 mV at every corner and temperature. The worst point is 49.5 mV at 1 pA at ss, 3.0 V, 70 C, within the specification's 100 mV and the 60 mV stretch row, and close to the 49.7 mV that pdbias prints there over the whole FD sweep. PDREP sits 2.86 mV from 0 V at that point (the pending item pdrep-error).

## Start-up

The start-up record runs the method of startup on the 0.5 ms and 5 ms ramps at tt. The bench holds no pixel, so every block in it (replica, ota, bias, filter and the bypass shifter) is simulated from its schematic, into the gate_line subcircuit's 594 pF. IREP rises with each loop's supply, the bypass is closed until FILT rises 20 ms after the supply has reached its level, and the bias current is that of one column mirror unit on VBN. The closed bypass adds C_C and C_F to the line, so VCONT settles about 2.5 ms later than before the filter.

| ramp | bias current at 90% of final (ms) | VCONT within 2 mV of final (ms) |
|---|---|---|
| 0.5 ms | 0.595 | 11.7 |
| 5 ms | 4.67 | 15.5 |

`startup_tt.csv` holds the two ramps on a 20 us grid from 0 to 40 ms: VDDA, VCONT, PDREP in mV and the bias current in nA for each. The final VCONT is 0.376 V and the unit carries 570 nA.
