# buf2: deep n-well junctions

Each buf2 follower sits in its own p-well on a deep n-well. The p-well is tied to the follower's source (FS, FR), and the deep n-well is tied to VDDA. Every follower therefore carries two junctions that the first cut left out:

| junction | terminals | size | in the schematic |
|---|---|---|---|
| p-well to deep n-well | FS or FR to VDDA | 22 um by 17 um (374 um2, 78 um) | capacitor of 114 fF (CJS, CJR) |
| deep n-well to substrate | VDDA to GND | 24.1 um by 19.1 um (459 um2, 86 um), the p-well plus the 1.03 um enclosure | the PDK's `sky130_fd_pr__model__parasitic__diode_ps2dn` (DTS, DTR) |

## Cause

With the p-well junction added as the PDK's `sky130_fd_pr__model__parasitic__diode_pw2dn` (anode on the follower source, cathode on VDDA), the operating point of the offset, cg and linearity benches failed at tt with "timestep too small" after gmin and source stepping. We saw the same failure again in the offset bench, with ngspice naming the VDDA branch current. The orientation, the units and the well bias were all right:

- The anode is the p-well and the cathode the deep n-well, so the junction is reverse biased by about 1.5 V at tt.
- The combined model card gives `cj` and `js` per um2, and the instance takes its area in um2 and its perimeter in um. An AC run of the lone diode at 1.5 V reverse bias gave 114 fF, the value that `cj` times 374 um2 and `cjsw` times 78 um give by hand.
- The deep n-well is on VDDA, not floating.

The cause is the card's series resistance. The combined library writes `rs = {900*1e-12}`, and ngspice divides it by the instance area, so the junction has 2.4 pOhm (4.2e11 S) between its anode and an internal node. The PDK's separate ngspice card of the same junction has `rs = 900`, which gives 2.4 Ohm. With the anode on a circuit node at about 1.8 V, one rounding step of that node's voltage (about 2e-16 V) times 4.2e11 S is about 1e-4 A. The current at FS, and with it the VDDA branch current, can then only be resolved to about 0.1 mA against a sink of 0.5 uA, so Newton never converges. Every other junction in the project uses the same kind of card (the photodiodes, the pixel wells on COL, the replica diode) but has its anode on GND, where the internal node sits at 0 V and no precision is lost.

The evidence, all at tt on the schematic:

- A DC sweep of the lone diode from -5 V to 1 V read exactly 0 A in reverse and resolved forward current only in steps of 0.3 mA.
- A short deck of buf2 alone, with CS1 and CR1 at 2.6 V and VBN at 1.018 V, failed its operating point with the junction in (NaN on every node), with gmin at 1e-15 and again at 1e-12. The same deck with a copy of the card whose `rs` was 900 or 0 converged at FS = 1.7628 V, the value without the junction. gmin therefore plays no part.

## Fix

No instance parameter of the diode reaches `rs`, and the junction's area scales `rs`, `cj` and `js` alike, so the PDK's diode cannot carry this junction while its anode is off ground. The p-well junction is therefore a capacitor from FS (and FR) to VDDA of its value at the reset level at tt. The deep n-well junction to the substrate has its anode on GND, so it goes in as the PDK's diode. It loads only VDDA and adds its leakage to the supply.

The p-well junction's capacitance from the PDK's diode, driven by a source in the junction bench:

| reverse bias | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.4 V | 116 fF | 138 fF | 93 fF |
| 1.5 V | 114 fF | 136 fF | 92 fF |
| 1.6 V | 113 fF | 134 fF | 90 fF |
| 2.5 V | 101 fF | 121 fF | 80 fF |

At the reset level the reverse bias is about 1.5 V at tt, 1.4 V at ss_cold and 1.6 V at ff_hot, and a full-scale signal adds about 0.5 V. The fixed 114 fF is therefore about 17% low at ss_cold and 25% high at ff_hot. It loads FS and FR while XFER connects them to C_S2 and C_R2. Adding all 114 fF moved the frame's lit gain by 0.5% at tt (below), so the corner error is worth about 0.1% of gain, an estimate by scaling that no run has checked. The deep n-well junction gave 61 fF at tt, 74 fF at ss_cold and 48 fF at ff_hot at the full supply.

## Results with the junctions

Schematic runs with `signoff sim` on commit 11c62ec. The column offset is the sigma of 30 fixed-seed samples at tt, the rest are single runs at tt.

| bench | figure | without the junctions | with the junctions |
|---|---|---|---|
| offset | offset_mv, sigma of 30 samples | 0.783 mV | 0.727 mV |
| cg | cg_uv_per_e | 50.91 uV/e- | 50.93 uV/e- |
| cg | vrst_residual_mv | 0.064 mV | 0.064 mV |
| frame | reads_ok | 4 | 4 |
| frame | gain_f1_r3_uv_per_e | 49.12 uV/e- | 49.36 uV/e- |
| frame | pair_f2_r0_mv | 0.497 mV | 0.308 mV |

Both columns of each row were run on the same netlists of the other blocks. The "without" runs also have the first cut's sinks of 81 separate units, so the offset samples draw different mismatch and the two sigmas differ by sampling alone (about 13% for 30 samples). The lit pairs of the frame read 0.5% higher with the junctions. A frame run with the new sinks but without the junctions gave the same figures as the first cut to the last printed digit, so the change comes from the capacitance on FS and FR. The frame runs at ss_cold and ff_hot with the junctions are in the note on the frame's run time.

On commit 37f9a1f, with the drawn leaves extracted, the same 30 offset samples gave 0.656 mV with the first cut's buf2 and 0.867 mV with the present one, the second above the 0.8 mV budget. The dds share of the two runs also differs (0.40 mV and 0.19 mV), so the draw of every device changes with the buf2 netlist, and 30 samples cannot separate the two forms. 200 samples of buf2's own DC offset put both at 0.80 to 0.83 mV (note on the frame's run time), so buf2 alone takes the whole budget.
