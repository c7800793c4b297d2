# Read-noise estimate

The noise bench (`benches/noise.sp`) estimates read noise from `.noise` runs and sampled kT/C, refers each term to the floating diffusion with gains and capacitances measured in the same deck, and adds the terms in power. It follows the architecture plan, section Benches and sign-off, and design-review finding R13.

## Circuit

The deck runs the IP as it is built. The loop drives the gate line with IREP at 5 pA, and the column hangs at the line's far end with VBP and VBN from the loop's bias block. The line's capacitance is set from the CG gate capacitance of a separate pixel at the loop's VCONT, as loop_ac does. Pixel 0 is selected. Pixels 0, 1 and 2 carry 1, 4.5 and 20 pA, so one operating point serves all three photocurrents. Ideal sources hold every FD one reset pedestal (0.15 V) below VRST from rst_ref, which is where a dark read takes both samples, and they give the FD-to-COL, FD-to-CS1 and FD-to-OUTS gains at 1 kHz. C_FD is the imaginary part of the FD source's current at 1 kHz, so it includes the follower's bootstrapped gate. C_PD is read from each PD node's admittance at 100 kHz and includes the CG source.

Two fixtures measure what cannot be reached inside the column. A dds and buf2 pair with all switches open gives the capacitance at CS1, CR1, OUTS and OUTR, including switch junctions and the second followers' gates. A second buf2 with its inputs on sources, XFER closed and a bias block of its own gives the second buffer's noise on C_S2.

## Terms

| term | printed as | how it is made |
|---|---|---|
| pixel follower, select, column load | `column_line_e` | `.noise` at CS1 with SHS closed and XFER open, the dds switches' own spectra removed, weighted by 2(1 − cos 2πfT) with T = 6.5 us, divided by the FD-to-CS1 gain |
| first sampled pair | `ktc_first_e` | kT(1/C_S1 + 1/C_R1), divided by the FD-to-CS1 gain |
| second sampled pair | `ktc_second_e` | kT(1/C_S2 + 1/C_R2), divided by the FD-to-OUTS gain |
| second-buffer followers and sinks | `buffer_e` | `.noise` at OUTS with the XFER switches' spectra removed, integrated from 1 Hz to 1 GHz, doubled for the two followers, divided by the FD-to-OUTS gain |
| gate line | `gate_line_e` | `.noise` at each PD from 1 Hz to 10 MHz less that pixel's CG, times √2·C_PD, worst of the three photocurrents |
| pixel CG at the PD | `pd_node_cg_e` | that pixel's CG spectrum alone, times √2·C_PD, printed and not added |
| reset | `reset_noise_e` | √(kT·C_FD)/q, printed and not added |

Every term is converted to electrons with the measured C_FD. `read_noise_e` is the root sum of squares of the first five rows.

T is the time between the end of SHS (clock 30) and the end of SHR (clock 95) in the sequencer's 10 MHz row. The weight is averaged analytically over each frequency step, so the sweep at 50 points a decade needs no finer grid above 1 MHz.

The sampled pairs use kT/C because the kit gives a fully-on nfet_g5v0d10v5 no usable `.noise`. For the same reason the switches' spectra are taken out of the `.noise` terms. The per-device spectra sum to the total to rounding at every frequency (checked once at tt from a dump of the spectra), so taking them out in power is exact.

The pixel's CG channel noise is not read noise. With the photocurrent's shot noise, the charge that crosses the CG in an integration is a Poisson count, which is the photon shot noise of the signal (finding R13). The deck prints it apart as `pd_node_cg_e`.

The replica carries full shot noise. The kit's weak-inversion channel noise of the replica CG reads 0.14 to 0.18 of 2qI at 10 kHz (`rep_cg_noise_2qi_ratio`, measured on a separate replica at the loop's VCONT and PDREP). Two injectors on PDREP add IREP's own 2qI and the missing (1 − ratio)·2qI of the CG. Each is a resistor's thermal noise copied by a CCCS, with R = 2kT/(qI) set after the operating point from the resistor's own temperature. The deck checks each injected density against √(2qI) and stops if they differ by more than 1%.

The column, sampled and buffer terms do not depend on the photocurrent, because the FD is held. The gate-line term is worst at 20 pA in every run, where C_PD is largest.

## Results

Schematic netlists, `signoff sim` with the scratch configuration, about 7 s of user CPU a run.

| corner | temp (°C) | read_noise_e | column_line_e | ktc_first_e | ktc_second_e | buffer_e | gate_line_e | pd_node_cg_e | reset_noise_e | C_PD (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 13.07 | 6.11 | 2.29 | 2.31 | 2.74 | 10.74 | 29.4 | 20.9 | 9.85 |
| tt | 27 | 13.42 | 6.47 | 2.41 | 2.43 | 2.90 | 10.87 | 30.6 | 21.9 | 9.70 |
| tt | 70 | 14.29 | 7.04 | 2.59 | 2.61 | 3.15 | 11.45 | 32.2 | 23.4 | 9.61 |
| ss_cold | 0 | 13.96 | 6.20 | 2.20 | 2.21 | 2.69 | 11.81 | 30.4 | 21.0 | 10.72 |
| ss_cold | 70 | 15.13 | 7.17 | 2.49 | 2.51 | 3.09 | 12.46 | 33.4 | 23.6 | 10.53 |
| ff_hot | 0 | 12.26 | 6.11 | 2.40 | 2.42 | 2.80 | 9.67 | 28.2 | 20.7 | 8.95 |
| ff_hot | 70 | 13.38 | 7.04 | 2.71 | 2.73 | 3.21 | 10.22 | 30.8 | 23.2 | 8.65 |

C_FD reads 2.92 to 3.02 fF, the FD-to-OUTS gain 0.961 to 0.974, and the sampling capacitors 452 to 585 fF. Read noise meets the 20 e- limit everywhere and misses the 12 e- stretch everywhere. The note on the stretch miss gives the causes.

## Limits

The next stage's 0.5 pF is left off OUTS and OUTR, which overstates the second pair's kT/C and the second buffer's noise. The gate-line term integrates from 1 Hz, and going down to 0.01 Hz adds under 2%. The √2 assumes an integration much longer than the loop's time constant, as for the product's 5 ms or more, so it overstates the gate-line term for short bench integrations. VBP carries one column's load, not an array's.
