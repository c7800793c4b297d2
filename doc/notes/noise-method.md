# Read-noise estimate

The noise bench (`benches/noise.sp`) estimates read noise from `.noise` runs and sampled kT/C, refers each term to the floating diffusion with gains and capacitances measured in the same deck, and adds the terms in power. It follows the architecture plan, section Benches and sign-off, and design-review findings R13 and T5.

## Circuit

The deck runs the IP as it is built. The loop drives the gate line with IREP at 5 pA, and the column hangs at the line's far end with VBP and VBN from the loop's bias block. The line's capacitance is set from the CG gate capacitance of a separate pixel at the loop's VCONT, as loop_ac does. Pixel 0 is selected. Pixels 0, 1 and 2 carry 1, 4.5 and 20 pA, so one operating point serves all three photocurrents. Ideal sources hold every FD 0.2 V below VRST, where a dark read takes both samples, and they give the FD-to-COL, FD-to-CS1 and FD-to-OUTS gains at 1 kHz. C_FD is the imaginary part of the FD source's current at 1 kHz, so it includes the follower's bootstrapped gate. C_PD is read from each PD node's admittance at 100 kHz and includes the CG source.

rst_ref drives VRST with the whole array's load from the array loads (`vrst_net`, and one row in reset through `vrst_row`), as rst_ref_ac loads it.

Three fixtures measure what cannot be reached inside the column:

- a dds and buf2 pair with all switches open gives the capacitance at CS1, CR1, OUTS and OUTR, including switch junctions and the second followers' gates;
- a second buf2 with its inputs on sources, XFER closed and a bias block of its own gives the second buffer's noise on C_S2;
- a pixel held in reset, its VRST on a source at the reference's level, gives the FD's transfer from VRST during a reset.

## Terms

| term | printed as | how it is made |
|---|---|---|
| pixel follower, select, column load | `column_line_e` | `.noise` at COL with SHS, SHR and XFER open, weighted by 2(1 − cos 2πfT) with T = 6.5 us, divided by the FD-to-COL gain |
| first sampled pair | `ktc_first_e` | kT(1/C_S1 + 1/C_R1), divided by the FD-to-CS1 gain |
| second sampled pair | `ktc_second_e` | kT(1/C_S2 + 1/C_R2), divided by the FD-to-OUTS gain |
| second-buffer followers and sinks | `buffer_e` | `.noise` at OUTS with the XFER switches' spectra removed, integrated from 1 Hz to 1 GHz, doubled for the two followers, divided by the FD-to-OUTS gain |
| gate line | `gate_line_e` | noise at the line's far end times the transfer to each PD, times C_PD, weighted over each integration (below), worst of three photocurrents and two integration times |
| VRST at the pair's two resets | `vrst_e` | `.noise` of VRST through the reset fixture's transfer, √2 times its rms, times C_FD |
| gate-line limit | `gate_line_limit_e` | the same PD spectrum unweighted, times √2·C_PD, printed and not added |
| VRST over one integration | `vrst_pair_e` | the VRST spectrum weighted over the interval between the pair's two resets, printed and not added |
| pixel CG at the PD | `pd_node_cg_e` | the PD node's noise less the gate-line part, times √2·C_PD, printed and not added |
| reset | `reset_noise_e` | √(kT·C_FD)/q, printed and not added |

Every term is converted to electrons with the measured C_FD, except the two PD-node terms, which use each photocurrent's own C_PD. `read_noise_e` is the root sum of squares of the first six rows.

### Gate line

The charge that the gate line moves onto the FD in one integration is C_PD times the change of V_PD between reset release and SHS. The gate-line part of the PD spectrum is therefore weighted by 2(1 − cos 2πfT), and noise far below 1/T cancels. Each photocurrent is taken at two values of T, the four-row frame (75.5 us) and the longest integration before its charge fills the FD's 1.0 V swing, C_FD × 1.0 V / I. With C_FD at 3.03 fF that is 3.03 ms at 1 pA, 674 us at 4.5 pA and 152 us at 20 pA. Each photocurrent has its own transfer from the line and its own C_PD. The worst of the six cases is `gate_line_e`, and each photocurrent's worse case is `gate_line_1pa_e`, `gate_line_4p5pa_e` and `gate_line_20pa_e` (the frame and the longest integration apart as `..._frame_e` and `..._long_e`).

The weight is averaged analytically over each frequency step, on a grid of 50 points a decade from 0.1 Hz to 10 MHz shared by the AC transfer and every noise run. The bench stops if the AC and noise grids differ in length or in any frequency, if the first or last decade holds more than 1% of a weighted integral, or if the same arithmetic misses the closed form π·fp·(1 − exp(−2π·fp·T)) of a single-pole spectrum by more than 1% (poles at 100 Hz and 10 kHz, T of 75.5 us and 3 ms).

The term is split by source from the per-device spectra at the line's far end, at the worst case:

| source | printed as | devices |
|---|---|---|
| OTA | `gate_line_ota_e` | the OTA's 29 devices |
| replica shot noise | `gate_line_replica_e` | both injectors, the replica CG and diode-connected device, the replica diode |
| line resistance | `gate_line_wire_e` | the gate line's three resistors |
| bias block | `gate_line_bias_e` | the bias block's devices and poly resistors |

The per-device spectra add up to the whole to rounding, so the bench stops when the four parts miss the whole by more than 0.5% (`gate_line_parts_ratio`). A device missing from the lists (an OTA nfet group left out read 0.994 at tt) or a renamed device stops it too.

The seeded transient check of the weighting is in the note on the weighting check.

### VRST

Each sample of a pair is taken after its own reset, so each carries VRST's noise as the FD held it when RST fell. The VRST net sets the band. At tt, 99% of the sampled power lies below 11 kHz (7 kHz at ss_cold, 18 kHz at ff_hot, `vrst_band_khz`), while the reset device holds the FD to VRST up to 1.4 to 5.8 GHz (`fd_reset_band_mhz`, its on-resistance with C_FD). The fixture's transfer is applied anyway, and the bench stops if it does not follow VRST at low frequency or if the last decade holds more than 1% of the power.

VRST's spectrum is flicker noise of the reference below its loop's band, so `vrst_e`, which takes the two resets as independent, grows with every decade that the grid adds below it. It reads 4.34, 4.72 and 5.05 e- at tt from grid starts of 1, 0.1 and 0.01 Hz. The pair's own difference cancels the flicker below 1/T, where T is the integration plus the 4.5 us from SHS to the end of the next reset. Taken at the frame and at the longest integration (3.03 ms at 1 pA), the worse is `vrst_pair_e`, 3.66 e- at tt for every grid start.

### Replica and pixel CG

The replica carries full shot noise. The kit's weak-inversion channel noise of the replica CG reads 0.14 to 0.18 of 2qI at 10 kHz (`rep_cg_noise_2qi_ratio`, on a separate replica at the loop's VCONT and PDREP). Two injectors on PDREP add IREP's own 2qI and the missing (1 − ratio)·2qI of the CG. Each is a resistor's thermal noise copied by a CCCS, with R = 2kT/(qI) set after the operating point from the resistor's own temperature, and the deck stops if an injected density differs from √(2qI) by more than 1%.

The pixel's CG channel noise is not read noise. With the photocurrent's shot noise, the charge that crosses the CG in an integration is a Poisson count, which is the photon shot noise of the signal (finding R13). The deck prints it apart as `pd_node_cg_e`, in the long-integration form.

### Sampled pairs and switches

The sampled pairs use kT/C because the kit gives a fully-on nfet_g5v0d10v5 no usable `.noise`. For the same reason the column's sampling switches are opened for the column-line run, and the second buffer's switches are taken out of its spectrum in power. COL then lacks C_S1 (0.5 pF beside about 3 pF), which overstates the column term slightly.

### Operating points

Every operating point steps gmin from the start (`option noopiter`). With the array's VRST load in the deck, the direct Newton attempt on the switch-open state failed at tt and 0 °C, gmin stepping from that attempt failed too, and the transient fallback left the bias block off and COL 0.14 V away, which the bench's COL check caught. With gmin stepping from the start every run converges, and the figures of the runs that converged before are unchanged to 1e-4.

## Results

Schematic netlists for the loop, rst_ref and buf2, extracted pixel, col_load and dds, `signoff sim` of the noise bench (runs build/hnoise/dev6 with the scratch configuration and build/hnoise/final_noise with the sign-off configuration, which agree). All figures in e- rms.

| corner | temp (°C) | read_noise_e | column_line_e | ktc_first_e | ktc_second_e | buffer_e | gate_line_e | vrst_e | gate_line_limit_e | vrst_pair_e | pd_node_cg_e | reset_noise_e |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 11.06 | 3.31 | 2.29 | 2.39 | 2.26 | 8.57 | 4.68 | 11.16 | 3.55 | 29.6 | 21.1 |
| tt | 27 | 11.27 | 3.48 | 2.40 | 2.52 | 2.39 | 8.64 | 4.72 | 11.16 | 3.66 | 30.8 | 22.1 |
| tt | 70 | 11.68 | 3.74 | 2.59 | 2.71 | 2.59 | 8.85 | 4.83 | 11.38 | 3.84 | 32.6 | 23.7 |
| ss_cold | 0 | 11.20 | 3.37 | 2.17 | 2.27 | 2.15 | 9.01 | 4.29 | 11.81 | 3.16 | 30.7 | 21.1 |
| ss_cold | 70 | 11.99 | 3.86 | 2.45 | 2.57 | 2.49 | 9.50 | 4.46 | 12.26 | 3.47 | 33.8 | 23.7 |
| ff_hot | 0 | 11.19 | 3.32 | 2.43 | 2.55 | 2.36 | 8.39 | 5.08 | 10.78 | 3.97 | 28.4 | 21.1 |
| ff_hot | 70 | 11.67 | 3.77 | 2.75 | 2.88 | 2.71 | 8.46 | 5.22 | 10.74 | 4.25 | 31.1 | 23.6 |

The gate-line term by photocurrent and source:

| corner | temp (°C) | 1 pA | 4.5 pA | 20 pA | 1 pA, frame | 20 pA, frame | OTA | replica | line | bias | C_PD at 1 / 20 pA (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 8.57 | 5.20 | 1.78 | 0.62 | 0.94 | 0.76 | 8.53 | 0.05 | 0.09 | 8.42 / 10.01 |
| tt | 27 | 8.64 | 5.31 | 1.82 | 0.63 | 0.96 | 0.80 | 8.60 | 0.05 | 0.09 | 8.35 / 9.86 |
| tt | 70 | 8.85 | 5.46 | 1.87 | 0.63 | 0.98 | 0.85 | 8.81 | 0.05 | 0.10 | 8.34 / 9.77 |
| ss_cold | 0 | 9.01 | 5.30 | 1.78 | 0.61 | 0.93 | 0.82 | 8.97 | 0.05 | 0.09 | 9.25 / 10.87 |
| ss_cold | 70 | 9.50 | 5.71 | 1.91 | 0.64 | 1.00 | 0.93 | 9.45 | 0.05 | 0.11 | 9.21 / 10.69 |
| ff_hot | 0 | 8.39 | 5.40 | 1.90 | 0.67 | 1.00 | 0.70 | 8.36 | 0.05 | 0.09 | 7.56 / 9.11 |
| ff_hot | 70 | 8.46 | 5.55 | 1.94 | 0.67 | 1.03 | 0.78 | 8.43 | 0.05 | 0.10 | 7.44 / 8.81 |

The worst case is 1 pA at its 3.03 to 3.05 ms integration in every run, at 0.90 to 0.95 of that photocurrent's √2 limit. Over the frame the term is 0.6 to 1.0 e-, because the PD spectrum falls faster than one pole above the loop's f_u and the change of V_PD over 75.5 us is small. The replica's shot noise is 99% of the term's power.

Read noise meets the 20 e- limit and the 12 e- stretch row in every run, the stretch by 0.01 e- at ss_cold and 70 °C. The gate-line term misses the plan's 9 e- budget at ss_cold and 70 °C (9.50 e-), and C_PD at 20 pA is 8.8 to 10.9 fF against the plan's 7.5 fF.

C_FD reads 3.03 to 3.05 fF, the FD-to-OUTS gain 0.946 to 0.958, and the sampling capacitors 452 to 637 fF. A single run took 3.5 to 6 s at ss_cold and ff_hot and 4 to 17 s at tt on this shared machine, mostly in operating points, since every analysis repeats one.

## Limits

- The next stage's 0.5 pF is left off OUTS and OUTR, which overstates the second pair's kT/C and the second buffer's noise.
- The charge on the FD is taken as C_PD·ΔV_PD. The CG's gate-to-source and gate-to-drain overlap also move charge with the gate and are not counted apart.
- `vrst_e` counts VRST's flicker noise down to 0.1 Hz as if each reset drew it afresh, and overstates the pair's own 3.2 to 4.2 e-.
- VBP carries one column's load, not an array's.
