# OTA output floor and gain

The folding nodes of the OTA sit higher than planned. The cascode bias is a narrow diode (W 0.42 um) carrying the reference current, meant to hold the folding nodes near 2.5 kT/q, but they sit at 130 mV at tt and 135 mV at ff_hot. With the output cascode taken as saturated 3 kT/q above its folding node, pdbias prints an OTA floor of 0.22 to 0.24 V at 70 C, against the 0.15 V wanted, and the margin of VCONT over it is 32 mV at ff_hot 70 C, under the 50 mV wanted.

The DC gain is short as well. An open-loop sweep of the OTA alone (input swept through ±30 mV, gain taken as the slope at a given output) gives a peak of 68 to 72 dB, but only at outputs of 0.6 to 1.1 V. At the loop's own VCONT it is about 53 dB at tt (0.376 V), 38 dB at ss_cold (0.46 V) and 31 dB at ff_hot (0.256 V), and loop_ac's DC loop gain reads 49.5, 33.6 and 30.3 dB. The output reaches 60 dB of gain only above 0.49 V at tt, 0.57 V at ff_hot and 0.99 V at ss_cold. Longer output cascodes (W 20 um, L 8 um in place of W 10 um, L 2 um) did not move these figures by more than 2 dB, so the cascode's own output resistance is not the limit. The folding sinks run at about 5 kT/q and their output conductance (0.16 to 0.24 uS at 190 to 300 nA) is what the cascode multiplies, and the ss_cold figure is lower than the small-signal operating point predicts, which is not yet explained.

At ss_cold the settled PDREP was -3.3 mV, and -6.9 mV once the tail current was corrected (see the OTA tail current note). The top mirror and its cascode diodes (W 2 um and W 4 um) took 2.74 V of the 3.0 V supply and left the left cascode's drain at 0.26 V, in triode, so the two folding branches no longer matched. The top mirror is now W 8 um, L 20 um and its cascodes W 8 um, L 2 um. The left cascode's drain sits at 0.35 V and the settled PDREP is -1.85 mV at ss_cold (loop_ac), 0.37 mV at tt and 1.63 mV at ff_hot. At ss_cold and 70 C pdbias still prints 4.6 mV.

The fixes still to be made are a folding-node bias taken from a replica of a sink (a low-voltage cascode bias), a lower folding ratio or a gain-boosted output cascode for the gain at 0.25 V, and a measured floor in place of the 3 kT/q rule.
