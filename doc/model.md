# Column model

The real-number model (`model/column_model.sv`) stands for the whole column in logic simulation: four pixels on the common-gate loop, the column follower, both sampling stages and the second buffer. It takes the sequencer's RST, SEL_B, SHS, SHR and XFER and drives OUTS and OUTR as reals. The sequencer's testbench runs around it, and the model bench compares its conversion gain with the transistor chain's at each corner.

## Equations

Each pixel has two states, V_PD and V_FD, stepped every 100 ns:

- C_PD(V_PD) dV_PD/dt = I_CG + I_J - I_PH and C_FD(V_FD) dV_FD/dt = -I_CG + I_C + C_X(V_PD) dV_PD/dt. C_PD and C_X are lines in V_PD, held at the ends of the bias range where they were measured.
- The common gate follows the photodiode's bias law, I_CG = 1 pA exp((V0 + k (V_FD - 0.8 V) - V_PD) / S) (1 - exp(-(V_FD - V_PD) / U_T)). S is n U_T of the common gate, k its drain dependence, and the last factor its loss of saturation when an over-exposed FD meets the PD.
- The photodiode junction's forward current, I_J = Is (exp(-V_PD / (n_J U_T)) - 1) below 0 V, clamps an over-exposed photodiode. The PD node's reverse leakage is left out. A dark pixel starts at its measured bias, where its common gate passes only that leakage, and it charges so slowly from there (about 0.3 mV a millisecond at tt) that the records do not see it. An over-exposed FD is clamped by I_C = Is_C exp(-V_FD / (n_C U_T)), which VRST supplies through the reset device and the FD's junction once the FD falls below ground.
- C_X is the common gate's transcapacitance from its source to its drain. It is negative: the FD rises as the PD falls, so after a step up in light the first frame reads shorter than C_PD alone would give (the lag records in doc/lag.md found it, and the model matches them once it is in).
- Both nodes take one backward-Euler step together on the currents' slopes, because the gate in triode and the junction in forward bias are stiff.
- With noise on, the photocurrent and the common gate's current each carry full shot noise. The charge that crosses the gate in an integration is then a Poisson count, as finding R13 of the design review says.

C_FD is the capacitance that a selected row reads. While a row is released, the FD sits higher by the select step, less the follower's relaxation, which returns when the row is selected again, so only the common gate's drain sees that step. At RST's falling edge the FD lands at its measured reset level with its kT/C. A select cycle leaves a dark signal of D0 + r t, where t is the time the row was released and r the FD's leakage.

The readout is a chain of fitted transfers:

- V_COL = f(V_FD), a cubic of the follower with its select and load, held at its lowest measured FD below that.
- At SHS, V_CS1 = a + b V_COL, plus the kT/C of C_S1 and one sample of the chain noise. At SHR, V_CR1 = a_R + b V_COL, plus the kT/C of C_R1.
- OUTS = g(V_CS1) and OUTR = g(V_CR1) + d_R, where g is a quadratic of the second buffer with its transfer switch. At XFER's falling edge each output adds the kT/C of C_S2 or C_R2.

The chain noise is the root sum of the noise bench's column, buffer, gate-line and VRST terms, referred to the FD in electrons. VRST enters as its pair noise weighted over the time between the pair's two resets (vrst_pair_e), as in the noise bench's read noise, and the bench's terms come from its post script, benches/noise.tcl.

## Parameters

`model/bench.tcl` makes every parameter at the corner it runs, in `$SIGNOFF_DIR/params.txt`, from block decks simulated through the corner's header and the configuration's cells. The drawn pixel, col_load and dds are extracted there, as in every bench.

| parameters | block run | how |
|---|---|---|
| C_FD(V) as a quadratic | benches/model_fd.sp | a pixel integrates its own 4 pA with its row selected. A cubic fit of t(V) gives C = -I dt/dV |
| reset level, VRST, select step, D0, r | benches/model_fd.sp | a dark pixel, its common gate off, reset and released in the slot's timing for 70 us and 390 us |
| dark bias | benches/model_photodiode.sp | a sixth pixel, dark, at the operating point |
| V0, S, k, C_PD(V_PD) | benches/model_photodiode.sp | five pixels at 1 to 20 pA on the loop: their bias, a DC sweep of the FD, and their admittance at 10 kHz, whose capacitances give C_PD as a line in V_PD |
| C_X(V_PD) | benches/model_photodiode.sp | the same pixels' FD current at 10 kHz per volt of PD, each FD on its own ammeter |
| Is, n_J | benches/model_photodiode.sp | a photodiode swept forward to -0.7 V |
| Is_C, n_C | benches/model_photodiode.sp | a pixel's FD swept below ground to -0.5 V, its common gate and reset off and VRST at 1.5 V |
| f, a, b, a_R, g, d_R | benches/model_readout.sp | ten read slots of a driven FD, 0 to 1.1 V below the reset level |
| C_S1, C_S2, chain noise | benches/noise.sp with benches/noise.tcl | the noise bench at the same corner |

The transistor chain's conversion gain comes from `benches/cg.sp`, run in the same way. The model then runs in Icarus with the cg testbench's exposures (4 pA for 80 us and 400 us), a 64-point linearity sweep at 18.5 pA from 15.5 us to 155.5 us, and the lag cases. `cg_error_pct` is the magnitude of the model's gain error against the chain's. The measurement procedures are in `model/analysis.tcl`, with tests in `tests/model_test.tcl`.

`model/params_tt.txt` is generated by `make model-params` (the model bench at tt) and committed, because the sequencer's testbench has no corner.

## Results

These are from the model bench at each corner, on the extracted pixel, col_load and dds with the other leaves from their schematics (run build/probe/m6 with `signoff sim`, outside CI, on the code of the commit that added this table). CI's own figures are in the README and the datasheet. The transistor chain's INL is that of the linearity testbench (eight exposures, run build/probe/lin).

| corner | model gain (uV/e-) | chain gain (uV/e-) | error | model INL, 64 points | transistor INL, 8 points | C_FD (fF) | S (mV) |
|---|---|---|---|---|---|---|---|
| tt | 50.05 | 49.98 | 0.14% | 0.41% | 0.44% | 3.05 | 28.3 |
| ss_cold | 49.90 | 49.83 | 0.14% | 0.41% | 0.57% | 3.06 | 28.7 |
| ff_hot | 50.34 | 50.04 | 0.61% | 0.53% | 0.41% | 3.03 | 28.6 |

## Lag against the transistor records

The model's lag cases follow those of the transistor records in doc/lag.md: 80 us frames, the photocurrent stepped as RST falls, and one frame at 100 pA for the over-exposure. The table gives the first frame's charge after the last step less the settled charge, in electrons, from the same model runs and from the lag records (`make lag`). The model's charge is its pair over its gain, over a 75.5 us integration, and the record's is C_FD times the FD's fall over the 73.5 us between the column's samples.

| case | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| dark to 4 pA | -2,116 | -1,919 | -2,118 | -1,920 | -2,055 | -1,956 |
| 4 pA to dark | +1,391 | +1,371 | +1,439 | +1,425 | +1,339 | +1,329 |
| 4 to 20 pA | -3,159 | -3,109 | -3,520 | -3,504 | -2,826 | -2,733 |
| 20 to 4 pA | +2,637 | +2,594 | +2,856 | +2,850 | +2,425 | +2,331 |
| after one frame at 100 pA, at 4 pA | +6,378 | +6,831 | +7,250 | +7,583 | +5,372 | +5,465 |

Two terms of the model came from these records. Without the common gate's transcapacitance, the model's first frame after 4 to 20 pA was 15% short of the records' (-2,643 against -3,109 e- at tt), and without the FD's clamp below ground an over-exposed frame drove the photodiode to -0.6 V and the next frame read 17,600 e- high against 6,831. With both, every case is within 11% of its record, and the steps between light levels within 4%.

The model settles into light within 1 to 4 frames and from dark to 4 pA within 6 to 10 frames (the records take 2 to 5 and 7 to 10), once a dark pixel starts at its measured bias (+211 mV at tt) rather than where the bias law and the junction's leakage alone put it (+329 mV). Into darkness neither settles to 10 e- within its record (40 model frames, 60 transistor frames), because a dark photodiode keeps charging toward the point where the common gate passes only the junction's leakage.

## Photon-transfer record

`make model-records` runs the model bench at the three corners with 512 seeded reads at each of eight exposures of a 20 pA pixel (2,000 to 14,000 e-), every noise term on, and fits the variance of the pair against its mean (run build/records/model, outside CI). The slope gives the conversion gain back as 45.3 +/- 2.7 uV/e- at tt, 45.3 +/- 2.7 at ss_cold and 44.4 +/- 2.9 at ff_hot (the standard error is the fit's), against the model's own 50.05, 49.90 and 50.41 uV/e- in the same runs. The intercept is a read-noise floor of 59 to 63 e-, mostly the FD's reset kT/C at both resets of a pair (22 e- each) and the sampled noise of the chain.

All three corners draw the same seed, so they are not independent. Two more seeds of the same testbench at tt, run by hand (SEED 11 and 23 in place of 7), gave 49.4 +/- 2.2 and 43.8 +/- 1.8 uV/e-. Consecutive reads of one pixel are anticorrelated through its photodiode, which widens the spread between seeds beyond each fit's error. The mean of the three seeds, 46.2 uV/e-, is 8% below the model's gain, and we have not found whether part of that is systematic. A separate check of the model's shot noise, the FD's charge over 1,500 windows of 50 us at 20 pA against a noiseless copy, gave a variance of 1.02 to 1.17 times the mean count over four seeds (hand runs), where a Poisson count gives 1.
