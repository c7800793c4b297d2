# Read noise against the 12 e- stretch

Read noise from the noise bench is 11.06 to 11.99 e- rms over tt, ss_cold and ff_hot at 0 and 70 °C (schematic loop, rst_ref and buf2 with the extracted pixel, col_load and dds, run build/hnoise/dev6). It meets the 20 e- limit and the 12 e- stretch row in every one of those runs, the stretch by only 0.01 e- at ss_cold and 70 °C. The estimate now weights the gate line over each integration and counts VRST's sampled noise, as the note on the read-noise estimate describes.

Once outside CI, the same bench was run at the seven crossings with both temperature ends (run build/hnoise/cross). The stretch is missed at three of them:

| crossing | temp (°C) | read_noise_e | gate_line_e | vrst_e |
|---|---|---|---|---|
| fs, 3.6 V, 1.62 V | 0 | 12.1 | 10.2 | 4.09 |
| fs, 3.6 V, 1.62 V | 70 | 12.9 | 10.5 | 4.36 |
| fs, 3.0 V | 70 | 12.5 | 10.1 | 4.34 |
| ss, 3.0 V, low res and cap | 0 | 12.7 | 10.5 | 4.42 |
| ss, 3.0 V, low res and cap | 70 | 13.6 | 11.0 | 4.70 |

The other crossing runs read 10.1 to 11.7 e-. The 20 e- limit is met at every crossing.

## Terms

At the sign-off corners the gate line is the largest term (8.4 to 9.5 e-), then VRST (4.3 to 5.2 e-), then the column line (3.3 to 3.9 e-). The sampled pairs and the second buffer give 2.2 to 2.9 e- each, close to the plan's budget.

## Gate line

The worst case is always the 1 pA pixel over its own longest integration (3.03 ms), where the weighted term is 0.90 to 0.95 of its √2·C_PD limit. Over the four-row frame the term is under 1.1 e- at every photocurrent. The replica's shot noise (IREP and the replica CG with its added share of 2qI) is 99% of the term's power. The OTA gives 0.7 to 0.9 e-, the bias block about 0.1 e- and the line's resistance 0.05 e-.

The term misses the plan's 9 e- budget at ss_cold and 70 °C (9.50 e-), and at the crossings with fs and with low res and cap (up to 11.0 e-). C_PD is 7.4 to 9.3 fF at 1 pA and 8.8 to 10.9 fF at 20 pA, against the plan's 7.5 fF at 20 pA. The photodiode junction gives about 6 fF of it and the CG the rest.

The replica's noise density at VCONT is set by IREP, which the bench supplies, through the replica CG's weak-inversion g_m. What the gate line moves onto a PD therefore scales with the loop's unity gain, which the plan holds at 80 to 140 Hz for settling, and with C_PD, which belongs to the drawn pixel.

## VRST

`vrst_e` takes the pair's two resets as independent. VRST's spectrum is mostly the reference's flicker noise, so this counts noise down to the grid's 0.1 Hz start that a pair's own difference cancels. Weighted over the interval between the two resets, VRST gives 3.2 to 4.2 e- (`vrst_pair_e`). Counted that way, read noise would be 10.6 to 11.7 e- at the sign-off corners.

## Attempts

The stretch row is met at every sign-off corner and temperature end, so no design change was tried. The crossing misses above are listed and not mended.

## After the gate-line filter

With the gate line filtered and VRST's follower filtered, the gate-line and VRST terms fell under 0.1 e- and 0.4 e-, and the read noise is 5.1 to 6.1 e- at the corners and 4.9 to 6.5 e- at the seven crossings (doc/crossings.md, "The filtered loop"). The stretch row is met everywhere that ran.
