# Weighting check of the gate-line noise

The noise bench weights the gate-line part of each PD's spectrum by 2(1 − cos 2πfT) to get the rms of C_PD·ΔV_PD over an integration of length T. A seeded transient of the same circuit checks that weighting once, outside CI (`benches/noise_weighting.sp`). The transient devices make no noise, so the deck replaces the loop's noise with a random source of the same density and compares the change of V_PD in time with the weighted estimate.

## Deck

The loop drives the gate line with IREP at 5 pA and both replica shot-noise injectors, as in the noise bench. Two pixels at the line's far end carry 1 and 20 pA, with their FDs held at 1.3 V so that only the gate moves the PD. A voltage source sits in series between the OTA's output and the line's driven end. It reaches the line through the loop's own pole at f_u, as the loop's noise does.

The control block runs in this order:

1. `.noise` of the loop at VCONT with the source switched off. Its density on the plateau between 3 and 30 Hz (15.6 uV/√Hz at tt) sizes the source.
2. The source is `trrandom` with a unit Gaussian value held for 10 us, drawn from the run's seed, scaled by the gain √(S0 / 2·10 us). Its one-sided spectrum is 2·ts·sinc²(πf·ts) per unit variance.
3. The estimate is that spectrum times the AC transfer from the source to each PD, weighted and integrated on the noise bench's grid and with its arithmetic, times C_PD from the PD's admittance at 100 kHz.
4. A 610 ms transient, of which the first 10 ms are dropped. V_PD is resampled on a 0.5 us grid and its change over T is taken at every grid point. The record is cut into six blocks, and the spread of their mean squares gives the standard error.

The deck stops if a transient figure lies more than three standard errors from its estimate.

## Results

tt, 27 °C, schematic loop and extracted pixel, `signoff sim` with the scratch configuration (run build/hnoise/nw_final, seed 1). The same generated deck was run once more with `setseed 2` before the transient. Figures in e- rms.

| pixel | T | estimate | transient, seed 1 | ratio | standard error | transient, seed 2 | ratio |
|---|---|---|---|---|---|---|---|
| 1 pA | 75.5 us | 0.655 | 0.654 | 0.999 | 1.1% | 0.656 | 1.002 |
| 1 pA | 3.0 ms | 9.02 | 8.58 | 0.951 | 3.9% | 8.97 | 0.994 |
| 20 pA | 75.5 us | 1.006 | 1.003 | 0.997 | 0.6% | 1.006 | 1.001 |
| 20 pA | 150 us | 1.891 | 1.888 | 0.998 | 0.6% | 1.893 | 1.001 |

The unweighted √2·C_PD limits of the same spectra are 9.67 e- at 1 pA and 11.52 e- at 20 pA. Every transient figure lies within 1.3 standard errors of its estimate (0.15 with seed 2). The weighting therefore holds from the frame, where the gate line moves 0.07 to 0.09 of the limit onto the FD, to 3 ms, where it moves 0.93 of it.

The estimates here are 4 to 5% above the noise bench's gate-line figures at tt (0.625, 8.64, 0.958 and 1.819 e-). The injected spectrum only approximates the loop's own, since it is a white source sized on the 3 to 30 Hz plateau, and the check compares each estimate with the transient of the same spectrum.

The run took 93 s under `signoff sim` and 76 s for the seed-2 copy run directly.

## On the filtered gate line

Everything above was run on the loop that drove the gate line directly. With the loop compensated at VLOOP and the gate line behind the filter, the check was rerun (`signoff sim signoff/checks/noise_weighting.toml noise_weighting --corner tt`, schematic loop and extracted pixel, in the working tree of this change). A white source in series at VCONT would no longer stand for the loop's noise, because C_F works against the line there and leaves a shelf of 0.03 above 20 Hz. The trrandom source now drives a current into PDREP, where the replica's shot noise enters, sized from the loop's noise at VLOOP referred to that current (1.807 fA/√Hz, 1.019 times 2q(IREP + I_CG), flat within 10% from 20 Hz to 1 kHz). It reaches the line through the loop, C_C and the filter, as the loop's own noise does. The deck writes its transfers and the transient's block statistics, and benches/noise_weighting.tcl computes each estimate with the noise bench's own procedures. The source holds each value for 20 us, the record is 1.03 s with the first 30 ms dropped, and it is cut into 20 blocks.

| pixel | T | estimate (e-) | transient, seed 1 | ratio | standard error | transient, seed 2 | ratio | standard error |
|---|---|---|---|---|---|---|---|---|
| 1 pA | 75.5 us | 0.003027 | 0.003022 | 0.998 | 1.3% | 0.002955 | 0.976 | 2.2% |
| 1 pA | 3.0 ms | 0.0698 | 0.0681 | 0.975 | 3.1% | 0.0672 | 0.962 | 3.6% |
| 20 pA | 75.5 us | 0.003834 | 0.003825 | 0.997 | 1.2% | 0.003759 | 0.980 | 2.1% |
| 20 pA | 150 us | 0.007569 | 0.007551 | 0.998 | 1.2% | 0.007417 | 0.980 | 2.1% |

Every transient figure lies within 1.1 standard errors of its estimate. The check covers the loop's part of the gate-line term only. The line's wire (0.047 e-) and the filter's devices (0.010 e-) are not injected, and at the frame the wire leads the noise bench's gate-line figure. Seed 2 was run from a copy of seed 1's generated deck with the seed option changed, under signoff's own start-up file, because signoff does not take a noise seed. A run takes 104 to 115 s.
