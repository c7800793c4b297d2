# Read noise over the 12 e- stretch

Read noise from the noise bench is 12.3 to 15.1 e- rms over tt, ss_cold and ff_hot at 0 and 70 °C. It meets the 20 e- limit and misses the 12 e- stretch in every run. The gate-line term is the largest (9.7 to 12.5 e-), and the column-line term is next (6.1 to 7.2 e-). The sampled pairs and the second buffer give 2.2 to 3.2 e- each, close to the plan's budget.

## Gate line

The plan budgets 8 e- at 70 °C from 7.5 uV/√Hz at the PD and C_PD ≤ 7 fF. Both figures come out higher.

The PD-node density below the loop's unity gain is about 10.5 uV/√Hz at tt. The replica now carries two full shot sources, IREP's own and the replica CG's, which is √2 above one source alone. A breakdown of the tt run at 20 pA (a dump of the per-device spectra, read outside the bench) gives, in uV rms at the PD from 1 Hz to 10 MHz:

| source | uV rms |
|---|---|
| IREP shot noise (injected) | 88 |
| replica CG, part of 2qI added | 80 |
| replica CG, kit channel noise | 41 |
| OTA, all devices | 29 |
| gate line and bias | under 2 |
| all but the pixel's CG | 127 |

C_PD measured with the CG source is 8.2 to 9.7 fF at tt and up to 10.7 fF at ss_cold. The photodiode junction gives about 6 fF and the CG source the rest, which grows with photocurrent.

## Column line

Most of the column-line term is bias noise. VBP from the loop's bias block sets the column load's current, and the load mirrors the bias core's noise onto COL with a gain of about eight. The weighted noise at CS1 at tt, in uV rms, splits as follows:

| source | uV rms |
|---|---|
| bias block (diode, poly resistors, core devices) | 288 |
| pixel follower | 156 |
| second-buffer follower and sinks, through the follower's gate | 66 |
| column load devices | 52 |
| total with the sampling switches removed | 339 |

The bench gives VBP the load of one column. A 20 pF capacitor on VBP, as a stand-in for the load gates of a full row of columns, lowered column_line_e from 6.47 to 3.53 e- and read_noise_e from 13.42 to 12.28 e- at tt. This was a single scratch run and is not part of the bench.

## What would close it

A filter or the array's real load on VBP removes most of the column-line term. The gate-line term needs C_PD back near 7 fF or less of the loop's noise reaching the PD, which means a lower unity gain or a replica with more current. The pixel and loop sizes are still being adjusted, so the bench should be rerun once they settle.
