# OTA output floor and gain

The folding nodes of the OTA sit higher than planned. The cascode bias is a narrow diode (W 0.42 um) carrying the reference current, meant to hold the folding nodes near 2.5 kT/q, but they sit at 130 mV at tt and 135 mV at ff_hot. With the output cascode taken as saturated 3 kT/q above its folding node, pdbias prints an OTA floor of 0.22 to 0.24 V at 70 C, against the 0.15 V wanted, and the margin of VCONT over it is 32 mV at ff_hot 70 C, under the 50 mV wanted.

The DC gain is short as well. An open-loop sweep of the OTA alone (input swept through ±30 mV, gain taken as the slope at a given output) gives a peak of 68 to 72 dB, but only at outputs of 0.6 to 1.1 V. At the loop's own VCONT it is about 53 dB at tt (0.376 V), 38 dB at ss_cold (0.46 V) and 31 dB at ff_hot (0.256 V), and loop_ac's DC loop gain reads 49.5, 33.6 and 30.3 dB. The output reaches 60 dB of gain only above 0.49 V at tt, 0.57 V at ff_hot and 0.99 V at ss_cold. Longer output cascodes (W 20 um, L 8 um in place of W 10 um, L 2 um) did not move these figures by more than 2 dB, so the cascode's own output resistance is not the limit. The folding sinks run at about 5 kT/q and their output conductance (0.16 to 0.24 uS at 190 to 300 nA) is what the cascode multiplies, and the ss_cold figure is lower than the small-signal operating point predicts, which is not yet explained.

At ss_cold the settled PDREP was -3.3 mV, and -6.9 mV once the tail current was corrected (see the OTA tail current note). The top mirror and its cascode diodes (W 2 um and W 4 um) took 2.74 V of the 3.0 V supply and left the left cascode's drain at 0.26 V, in triode, so the two folding branches no longer matched. The top mirror is now W 8 um, L 20 um and its cascodes W 8 um, L 2 um. The left cascode's drain sits at 0.35 V and the settled PDREP is -1.85 mV at ss_cold (loop_ac), 0.37 mV at tt and 1.63 mV at ff_hot. At ss_cold and 70 C pdbias still prints 4.6 mV.

## Why the gain falls at a low output

At ff_hot the operating points at VCONT 0.256 V show the output cascode at 0.121 V and the sink under it at 0.135 V. Both sit near 4 kT/q, where a subthreshold device's drain conductance is still set by exp(-VDS/UT). In that regime the output resistance of the NMOS side is about UT/(n I_sink) times exp(VOUT/UT), whatever the split between the sink and the cascode, so a wide-swing cascode bias alone cannot raise it. The gain is then roughly (I_input/I_sink) exp(VOUT/UT)/n², with n near 2 for the g5v0d10v5 devices. With the sinks at 5 times the reference this is about 44 dB at ff_hot even with ideal devices, and the simulated drain conductances are about twice the exponential term, which gives the 30 dB seen. The fixes left are a lower sink current, which the boosted tail limits, and a gain-boosted output cascode.

## Attempts

1. Folding sinks from W 50 um to W 25 um (2.5 times the reference, 100 nA) and the slew-boost tails from four to one, so the boosted tail (80 nA) stays below a sink. Sinks of W 7.5 to 20 um with four boost tails gave more gain at ss_cold (up to 56 dB) but the loop's operating point at tt landed in a second state with PDREP at 108 mV, and a sink under the boosted tail is a starvation hazard, so they were not kept. Kept: the figures are in the table below.
2. Cascode bias diode at L 4 um and L 16 um in place of L 8 um, with the old sinks. The loop gain moved by -4 to +3 dB and fell at ff_hot in both cases, which fits the argument above. Not kept.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop_gain_dc_db, before | 49.5 | 33.6 | 30.3 |
| loop_gain_dc_db, attempt 1 | 57.8 | 40.0 | 35.0 |
| ugf_hz / pm_deg, attempt 1 | 101.9 / 82.7 | 96.7 / 83.2 | 109.4 / 83.4 |
| settle_ms, before / attempt 1 | 10.7 / 12.8 | 11.0 / 13.8 | 10.5 / 11.4 |
| bias_start_ms, attempt 1 | 0.56 | 0.66 | 0.60 |
| pdrep_mv at 70 C, before / attempt 1 | 0.97 / 0.42 | 4.64 / 3.23 | 1.63 / 0.72 |
| ota_floor_margin_mv at 70 C, before / attempt 1 | 52.8 / 19.1 | 78.2 / 42.7 | 32.1 / -1.1 |
| read_noise_e, worst of 0 and 70 C, attempt 1 | 12.9 | 13.9 | 11.9 |

The pdbias runs with 20 mismatch samples at tt now give pd_bias_mv from -54.1 to 59.5 mV (61.5 mV before), and PDREP up to 9.9 mV. The floor that pdbias prints is still the folding node plus 3 kT/q. With less current in the output cascode its gate-source voltage is smaller and the folding nodes sit about 30 mV higher, so this figure got worse while the gain at the operating VCONT got better. It does not measure gain, and a floor taken from an open-loop gain sweep has not been put into pdbias yet. An open-loop sweep of the OTA runs slowly in the HSPICE-compatible mode that sign-off uses.

The gain is still short of 60 dB at every corner, the floor of 0.15 V is not met by any measure, and PDREP at ss process and 70 C is 3.2 mV against 2 mV. A gain-boosted output cascode, or a loop whose OTA output sits above VCONT with a level shift, is what remains.


## Attempts 3 to 5, not in this design

Three more attempts were made on a copy of the OTA, on the schematic, with an open-loop bench of the OTA alone at the loop's own VCONT.

3. PMOS cascodes of the top mirror from L 2 um to L 8 um. At L 2 um the kit's impact ionization draws about 1% of the drain current at 1.3 V (1.05 nA of 97 nA at ss_cold), which cuts the PMOS side's output resistance about 15 times and explains the ss_cold gain that the note above could not. The OTA's gain at ss_cold rose from 43.6 dB to 70.0 dB and PDREP at ss and 70 C fell from 2.86 mV to 0.21 mV. The gain at 70 C did not move.
4. Folding sinks back to ten times an input device, a gain-boost amplifier on each NMOS cascode gate with 0.2 pF of compensation, and the PMOS cascodes in their own wells. The loop gain reached 70.5 to 78.9 dB, but the startup bench did not finish in 6 minutes at tt and ss_cold.
5. As 4, with switches that tie the cascode gates to their old bias while the slew boost is on, 55 fF of boost compensation, a wider top mirror (W 32 um), the PMOS cascodes at W 16 um, L 4 um with their bodies on VDDA, and repeated boost units. The OTA's gain at the loop's VCONT was 65.1 to 89.3 dB over the three corners and seven crossings, loop_ac's phase margin 81.0 to 83.5 deg and unity gain 94 to 123 Hz, PDREP at 70 C within 0.04 mV, settle_ms at most 14.6 ms and bias_start_ms at most 0.77 ms. Its floor, taken as the lowest output within 6 dB of the peak gain, was 0.32 to 0.33 V at 70 C, 112 mV above VCONT at sf, 70 C, 3.6 V, so the 0.15 V floor stays out of reach without a second boost stage. In a 20-sample pdbias run at tt, pd_bias reached 68.1 mV and PDREP 18.2 mV, because a sink's mismatch now reads ten times larger at the input.

Attempt 5 is not in this design. In its clean-clone CI run one pdbias mismatch sample (tt, 0 C, sample 7) did not finish within its 2-minute time-out, and in its crossing run the noise bench stopped at fs, 0 C, 3.0 V, whose re-solved operating point after the switches open depends on the netlist's order. Both need mending before the boosted OTA can replace the present one.
