# Loop compensated at VLOOP, and the gate-line filter

The loop was stable only into the whole array's gate line, and the gate line carried the replica's shot noise to every photodiode within the loop's 100 Hz bandwidth (finding U6). The OTA now drives its own node, VLOOP, which holds the replica's common gate and a compensation capacitor C_C. The array's gate line, VCONT, hangs from VLOOP through a filter resistor R_F with a capacitor C_F of its own, and a bypass switch shorts R_F until the sequencer's settle count has expired. All of it is the leaf `filter` (xschem/filter.sch), placed in `loop` beside replica, ota and bias.

| part | size | reason |
|---|---|---|
| C_C | 182 pF, 50 + 50 MIM units of 30 x 30 um, m3_1 and m3_2 stacked | f_u near 300 Hz and at least 64 deg with any gate line behind R_F |
| C_F | 18 pF, 5 + 5 units | one column's share of the line (2.3 pF) still filtered at 15 to 21 Hz |
| R_F | eight NMOS units (0.42 / 20 um) in series | weak inversion at V_DS near 0, about 64 U_T / I_twin, 396 to 515 MOhm |
| twin | eight of the same unit in parallel, source on VLOOP, gate and drain on R_F's gates | sets R_F's gate from its own current, so R_F follows VLOOP's level |
| twin current | about 5 nA from IB through two long PMOS units | a matched stack feeds an NMOS mirror that takes the same current back out of VLOOP |
| bypass | NMOS 0.42 / 0.5 um, gate on BYPASS | its channel charge lands on C_F and the line |

The filter's corner is 0.50 to 0.65 Hz on the whole array (R_F times the line and C_F), far under the 53 Hz at which a 3 ms integration starts to weight the gate line's noise. The loop's DC point is unchanged, because R_F carries no DC current, so the OTA's gain and output floor stay where they were (pending rows ota-gain and ota-floor).

## R_F spread over the corners

The first R_F was one 0.42 / 20 um device whose gate came from a 5 / 8 um twin. Over the corners R_F ran from 98 to 283 MOhm, because the threshold difference between two unlike devices enters its conductance exponentially. With the twin and R_F built from one identical unit (eight in parallel, eight in series), only the units' ratio and the twin's current remain, and R_F holds 396 to 515 MOhm over every corner and crossing.

## Twin current into VLOOP

The twin's current enters VLOOP, and without a return the OTA would have to sink it: at 5 nA and the OTA's 0.59 uS that is an input offset of about 8 mV. A sink fed from a second PMOS stack equal to the twin's takes the current back out. The net current left on VLOOP is -79 to +109 pA, under 0.2 mV of offset.

## Results

Runs of `signoff sim` on the schematic loop with the extracted pixel, in the working tree that became commit 40b0bbb; the corners agree with the CI run of that commit and the crossings with doc/crossings.md. loop_ac breaks the loop at the OTA's input with the boost off into the whole array's gate line behind the filter. loop_ac_small is the same deck with 1/256 of the line (benches/loop_break.spice is their shared body), and its figures agree with loop_ac's within 0.01 deg. benches/record_pm_load.sp swept 19 loads from 1/256 to twice the array at every corner and crossing, and the phase margin moved by less than 0.003 deg over that range.

| corner | pm_deg | ugf_hz | loop gain (dB) | VLOOP (V) | R_F (MOhm) | corner, array / one column (Hz) |
|---|---|---|---|---|---|---|
| tt | 68.9 | 313 | 52.0 | 0.376 | 448 | 0.58 / 17.2 |
| ss_cold | 72.0 | 259 | 39.3 | 0.467 | 459 | 0.55 / 15.1 |
| ff_hot | 66.8 | 390 | 31.4 | 0.255 | 411 | 0.65 / 21.0 |
| ff_hot_low | 71.7 | 298 | 32.7 | 0.255 | 479 | 0.55 |
| fs_cold_high | 67.3 | 320 | 58.2 | 0.508 | 485 | 0.53 |
| fs_cold_low | 68.5 | 299 | 57.8 | 0.508 | 515 | 0.50 |
| sf_cold_low | 71.5 | 294 | 51.1 | 0.363 | 402 | 0.63 |
| sf_hot_high | 74.7 | 310 | 23.3 | 0.215 | 405 | 0.65 |
| ff_hot_res_high | 74.2 | 260 | 32.6 | 0.255 | 484 | 0.55 |
| ss_cold_res_low | 64.1 | 385 | 39.5 | 0.466 | 396 | 0.65 |

The filter bench (benches/filter.sp) holds the bypass open at the DC point for the DC error, and opens it with FILT through the bypass shifter after the loop has settled for the step, each on the whole array and on one column's share. The DC error from leakage is within 0.073 mV at tt, ss_cold and ff_hot at 0 and 70 C (worst at ss_cold and 70 C), and the bypass step within 0.065 mV (worst at ff_hot), against 2 mV.

## Start-up

The closed bypass puts C_C and C_F (200 pF) beside the 594 pF line during settling, so the 5 ms ramp at ss_cold now settles in 17.6 ms against 14.6 ms before. FILT rises 20 ms after each supply has reached its level, as the sequencer's settle count does, and the step when the bypass opens is at most 0.02 mV in the startup bench. A start with IREP already flowing before VDDA rises settles like the 10 us ramp (13.2 ms at ss_cold). Its first form, a 0.5 ms ramp from t = 0 with IREP flowing, stopped on "timestep too small" at the OTA's high sense tail (about 1e-206 V), the failure recorded in note loop-startup. The case now starts from the operating point at VDDA = 0 V with IREP flowing and ramps VDDA in 10 us at 1 ms.
