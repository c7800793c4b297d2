# Loop records

The common-gate loop holds the replica photodiode at 0 V and drives VCONT into the gate line of the whole array, 65,536 CG gates or about 594 pF at tt. These records give the datasheet its loop curves: loop gain and phase, phase margin against the gate-line load, photodiode bias against photocurrent, and start-up. They are too long for CI, and none of them is a sign-off row.

## How they were made

Every figure below comes from one run of `tclsh scripts/records.tcl loop`, the command of `make records`. The script writes `build/records/loop.toml`, a copy of the sign-off configuration with the four record benches added, so that pixel and col_load are simulated from their extracted layouts exactly as in sign-off, and replica, ota and bias from their schematics. Each bench runs under `signoff sim` at tt, ss_cold and ff_hot without mismatch samples. The curves go to CSV files under `build/records/loop/` (generated, not committed), and the tables here are those of `build/records/loop/summary.md` from the same run.

| bench | curve | corners | CSV |
|---|---|---|---|
| record_loop_gain | loop gain and phase, 0.01 Hz to 100 kHz | tt, ss_cold, ff_hot | loop_gain_CORNER.csv |
| record_pm_load | phase margin at 19 gate-line loads | tt, ss_cold, ff_hot | pm_load_CORNER.csv |
| record_pd_bias | photodiode bias at ten photocurrents | tt, ss_cold, ff_hot, each at 0 and 70 C | pd_bias_CORNER_TEMPc.csv |
| record_startup | VDDA, VCONT, PDREP and bias current against time | tt | startup_tt.csv |

## Loop gain and phase margin

The loop is broken at the OTA's inverting input with a series voltage probe and a shunt current probe (Tian's method), as in loop_ac, with the slew boost off. The load is the three-section gate line with 65,536 times the extracted pixel's VCONT capacitance at that corner.

| corner | phase margin (deg) | unity gain (Hz) | DC loop gain (dB) | C_GL (pF) | VCONT (V) |
|---|---|---|---|---|---|
| tt | 82.6 | 103 | 57.5 | 594 | 0.376 |
| ss_cold | 83.5 | 92.2 | 40.2 | 607 | 0.467 |
| ff_hot | 83.0 | 120 | 32.5 | 582 | 0.255 |

At tt the phase margin is the 82.6 deg of the sign-off run's loop_phase_margin row. The phase reaches its lowest value, -148 to -150 deg, at 2.2 to 2.8 kHz, where the loop gain is already about -38 dB, and turns up again above it.

## Phase margin against gate-line load

Only the line's capacitance was scaled, in half-octave steps from 1/256 of the array's line to twice it. The line's 3 kOhm was kept.

| share of the array's line | tt C_GL (pF) | tt PM (deg) | ss_cold C_GL (pF) | ss_cold PM (deg) | ff_hot C_GL (pF) | ff_hot PM (deg) |
|---|---|---|---|---|---|---|
| 1/256 | 2.32 | 34.8 | 2.37 | 38.7 | 2.27 | 43.8 |
| 1/181 | 3.28 | 32.7 | 3.35 | 36.0 | 3.21 | 40.3 |
| 1/128 | 4.64 | 31.4 | 4.74 | 34.4 | 4.55 | 37.8 |
| 1/90.5 | 6.56 | 31.0 | 6.71 | 33.6 | 6.43 | 36.2 |
| 1/64 | 9.28 | 31.4 | 9.48 | 33.8 | 9.09 | 35.7 |
| 1/45.3 | 13.1 | 32.7 | 13.4 | 35.0 | 12.9 | 36.0 |
| 1/32 | 18.6 | 35.0 | 19.0 | 37.1 | 18.2 | 37.4 |
| 1/22.6 | 26.3 | 38.1 | 26.8 | 40.1 | 25.7 | 39.8 |
| 1/16 | 37.1 | 42.1 | 37.9 | 44.1 | 36.4 | 43.1 |
| 1/11.3 | 52.5 | 47.1 | 53.6 | 49.0 | 51.4 | 47.4 |
| 1/8 | 74.3 | 52.7 | 75.9 | 54.6 | 72.7 | 52.6 |
| 1/5.66 | 105 | 58.9 | 107 | 60.7 | 103 | 58.5 |
| 1/4 | 149 | 65.1 | 152 | 66.8 | 145 | 64.5 |
| 1/2.83 | 210 | 70.8 | 215 | 72.3 | 206 | 70.4 |
| 1/2 | 297 | 75.7 | 303 | 77.0 | 291 | 75.5 |
| 1/1.41 | 420 | 79.6 | 429 | 80.7 | 411 | 79.7 |
| 1 | 594 | 82.6 | 607 | 83.5 | 582 | 83.0 |
| 1.41 | 840 | 84.7 | 858 | 85.5 | 823 | 85.4 |
| 2 | 1188 | 86.3 | 1214 | 87.0 | 1164 | 87.1 |

The smallest load that keeps 60 deg was interpolated in the log of the load between the two points around 60 deg.

| corner | smallest load for 60 deg (pF) | share of the array's line |
|---|---|---|
| tt | 112 | 1/5.31 |
| ss_cold | 103 | 1/5.89 |
| ff_hot | 112 | 1/5.18 |

The loop's unity-gain frequency scales with 1/C_GL, so a lighter line moves it up towards the replica and folding poles. We need at least about 112 pF on VCONT for 60 deg at every corner, a fifth of the array's line. A smaller array, or a test structure with a short gate line, must add capacitance on VCONT. The margin bottoms out at 31 to 36 deg near 1/90 to 1/64 of the line and rises a little at the lightest loads, where the unity gain reaches the band above about 2.5 kHz in which the phase turns up.

## Photodiode bias against photocurrent

Ten pixels with photocurrents spaced evenly in log from 1 to 20 pA hang on the loop's gate line. Each FD is held at 0.8 V (mid swing) through its reset device, and the rows are selected onto one column load, as in pdbias. The figure is the PD node's voltage at the operating point, positive for reverse bias.

| photocurrent (pA) | tt, 3.3 V, 0 C (mV) | tt, 3.3 V, 70 C (mV) | ss, 3.0 V, 0 C (mV) | ss, 3.0 V, 70 C (mV) | ff, 3.6 V, 0 C (mV) | ff, 3.6 V, 70 C (mV) |
|---|---|---|---|---|---|---|
| 1.00 | 43.0 | 46.6 | 42.8 | 49.5 | 43.2 | 46.9 |
| 1.39 | 34.8 | 37.9 | 34.4 | 40.7 | 35.1 | 38.3 |
| 1.95 | 26.4 | 29.0 | 25.9 | 31.6 | 26.8 | 29.5 |
| 2.71 | 17.7 | 19.8 | 17.0 | 22.3 | 18.2 | 20.5 |
| 3.79 | 8.68 | 10.5 | 7.85 | 12.8 | 9.34 | 11.3 |
| 5.28 | -0.684 | 0.896 | -1.66 | 3.05 | 0.109 | 1.84 |
| 7.37 | -10.4 | -8.96 | -11.5 | -6.99 | -9.47 | -7.88 |
| 10.3 | -20.5 | -19.1 | -21.8 | -17.3 | -19.4 | -17.9 |
| 14.3 | -31.0 | -29.6 | -32.4 | -28.0 | -29.7 | -28.2 |
| 20.0 | -41.8 | -40.4 | -43.4 | -39.0 | -40.4 | -38.8 |

The bias falls by about 20 mV for each doubling of the photocurrent, as a CG in weak inversion should, and crosses 0 V near 5 pA (between 3.8 and 7.4 pA over the corners and temperatures). The span from 1 to 20 pA is 84 to 89 mV at every corner and temperature. The worst point is 49.5 mV at 1 pA at ss, 3.0 V, 70 C, within the specification's 100 mV and the 60 mV stretch row, and close to the 49.7 mV that pdbias prints there over the whole FD sweep. PDREP sits 2.86 mV from 0 V at that point (the pending item pdrep-error).

## Start-up

The start-up record runs the method of startup on the 0.5 ms and 5 ms ramps at tt. The bench holds no pixel, so every block in it (replica, ota, bias) is simulated from its schematic, into the gate_line subcircuit's 594 pF. IREP rises with each loop's supply, and the bias current is that of one column mirror unit on VBN.

| ramp | bias current at 90% of final (ms) | VCONT within 2 mV of final (ms) |
|---|---|---|
| 0.5 ms | 0.673 | 8.92 |
| 5 ms | 4.67 | 13.0 |

`startup_tt.csv` holds the two ramps on a 20 us grid from 0 to 40 ms: VDDA, VCONT, PDREP in mV and the bias current in nA for each. The final VCONT is 0.376 V and the unit carries 570 nA.
