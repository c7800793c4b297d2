Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan, and again later by reading the plan and the specification
alone. Each finding below is a case that failed on paper. The table keeps its severity,
the fix taken into the plan, the test or run that covers it, and where it stands now.
Severity is high where a locked row or the main function fails, medium where a budget
fails with margin left on the row, and low where only a datasheet figure moves.

The figures in the status column come from runs of the named benches at tt, ss_cold and
ff_hot in the sign-off run named in the README, and for the crossings from the run recorded in
doc/crossings.md. Since the core was drawn, pixel, col_load and dds are simulated from their
extracted layouts and every other block from its schematic. Rows R1 to S2 that were closed on the
first circuit keep the figures of that circuit where no later run moved them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - VCONT falls below the OTA's output floor at 70 C with a short, wide common gate, so a 1 pA pixel sits near +140 mV.
     - high
     - Long, narrow common gate and an OTA output range down to 0.15 V with 50 mV margin.
     - pdbias at 70 C prints VCONT and the floor margin.
     - Open. pd_bias is met at 0 and 70 C at every corner and crossing (at most 50.8 mV, at sf, 70 C, 3.6 V), but the loop's DC gain at the low VCONT is 24 dB at sf, 70 C, 3.6 V and 33 dB at ff_hot, and the OTA's floor lies above VCONT there. Listed as ota-gain and ota-floor.
   * - R2
     - IREP fed into PDREP has no way out, so PDREP climbs and VCONT pins at its floor.
     - high
     - IREP is drawn from PDREP to GND, like a photocurrent.
     - startup and pdbias print PDREP after settling.
     - Closed. IREP is drawn from PDREP to GND in every bench, and PDREP settles within 0.2 mV of 0 V at tt (loop_ac).
   * - R3
     - The loop's unity-gain window contradicts itself between phase margin and settling, and a weak-inversion tail slews the gate line far too slowly.
     - high
     - f_u 80 to 140 Hz from a constant-gm bias, PDREP at most 45 fF, folding branches at 10x, and a slew boost above 50 mV of error.
     - loop_ac (boost off) and startup (boost on) at every corner.
     - Closed. The OTA reference is a stack of core units, so the tail tracks the constant-gm core at every corner. With the drawn pixel's gate line (582 to 607 pF) f_u is 92 to 120 Hz and the phase margin at least 81.7 deg over the three corners and seven crossings, settle_ms at most 14.8 ms. The folding branches run at five times an input device's current, not ten (listed as ota-folding-ratio).
   * - R4
     - A 1 ms bias start-up cannot be met on a 5 ms supply ramp.
     - medium
     - bias_start_ms is timed on the 10 us and 0.5 ms ramps, and the 5 ms ramp prints its own start time and judges settle_ms.
     - startup.
     - Closed. bias_start_ms 0.56, 0.66 and 0.60 ms at tt, ss_cold and ff_hot. The 5 ms ramp prints its own start time (4.4 ms at tt).
   * - R5
     - A 7 uW divider leaves VRST 4 to 30 mV low at RST release after a bright row, so rows band when the light changes.
     - high
     - Divider Thevenin resistance of 150 kOhm at most, no large decoupling, 4 us reset. Extended by S1 below.
     - cg prints the VRST residual, frame reads a dark pixel after the other columns' reset charge changes.
     - Closed with S1. VRST residual 0.06 mV at tt and 0.14 mV at ss_cold (cg).
   * - R6
     - The reset pedestal lands the FD near 1.04 V, so it ends below the common gate's saturation at ss_cold.
     - medium
     - VRST = 0.44 VDDA so that the FD lands at 1.30 V at tt.
     - linearity at ss_cold, frame prints the FD after reset.
     - Closed by T2. The FD lands at 1.289 to 1.305 V after reset at every corner, crossing and temperature end (reset_supply), and linearity at ss_cold is 0.57%.
   * - R7
     - The first frames after reset integrate for the wrong times while the loop still slews.
     - high
     - All RST asserted in reset, one flush frame, VALID low until a settle count expires, the frame bench judges the second frame.
     - sequencer testbench, frame.
     - Closed. The sequencer testbench gives no failure and no unknown output after reset, the controls bench checks the reset state at the operating point and no VALID in the flush frame, and frame judges the second frame.
   * - R8
     - A photocurrent step leaves charge on the photodiode for several frames (image lag).
     - medium
     - Benches hold photocurrents constant and make exposures by integration time. The model carries the lag term.
     - cg and linearity use integration time. The lag record comes with the model.
     - Closed. The model carries lag through the photodiode's charge balance, with the common gate's transcapacitance and the FD's clamp from block runs. Its first frame after a 4 to 20 pA step reads 3,159 e- short at tt against 3,109 e- on transistors (model bench and lag records, doc/model.md and doc/lag.md).
   * - R9
     - A level shifter sized at ss_cold sticks at fs, 0 C, 3.6 V with 1.62 V, and the slowest PMOS at sf, 0 C, 3.0 V eats the column headroom.
     - high
     - Level shifters sized for fs, 0 C, 3.6 V and 1.62 V, headroom checked at sf, 0 C, 3.0 V.
     - Crossing runs of the ls bench and the column headroom.
     - Closed. The ls bench at fs, 0 C, 3.6 V with 1.62 V gives 3.3 ns, and every bench ran at the seven crossings (doc/crossings.md). The column headroom is the project row col_headroom (T2).
   * - R10
     - Second-buffer followers of 150 um2 give about 1.2 mV column offset sigma against 1.5 mV.
     - medium
     - Followers and sinks of 300 um2 or more each.
     - offset with 30 samples.
     - Closed for the row. Followers 300 um2 and sinks 324 um2. The offset sigma over 30 samples at tt is in the README; it came out at 0.73 to 0.87 mV in runs whose draws differ, against the 0.8 mV budget (listed as offset-budget).
   * - R11
     - The gate-line load was understated at 200 pF.
     - medium
     - Gate-line load taken from the pixel's operating point.
     - loop_ac and startup use that load.
     - Closed. The drawn pixel's extracted VCONT capacitance is 8.9 to 9.3 fF (CG gate and wire), so the gate line is 582 to 607 pF, which loop_ac and noise take from the operating point. startup uses 594 pF.
   * - R12
     - Clocked sweeps at 1 pA would take hours at 10 MHz.
     - medium
     - pdbias, cg and linearity run without the clock, a CPU budget for each bench.
     - CI time of the whole sign-off run.
     - Recorded. The CI time of the whole sign-off run is in the README.
   * - R13
     - The pixel's own common-gate channel noise, counted as read noise, gives 23 to 26 e-.
     - high
     - Not a read-noise term, because with the photocurrent's shot noise it is the photon shot noise of the signal. The replica's sources carry full shot noise.
     - noise prints each term apart, the replica's noise against 2qI, and the PD-node term with its reason.
     - Closed. noise prints each term apart at 1, 4.5 and 20 pA, the replica common gate reads 0.14 to 0.18 of 2qI, explicit sources add the missing shot noise, and the PD-node term (28 to 33 e-) is printed apart.
   * - R14
     - ngspice's default gmin leaks about 2 pA from the FD, so a dark pair reads about 55 mV.
     - high
     - gmin = 1e-15 in the configuration's spice options.
     - frame prints the dark FD's droop a frame.
     - Closed. gmin = 1e-15 for every bench. frame prints the dark FD moving 0.16 mV a frame at tt and 1.8 mV at ff_hot, where junction leakage at 70 C dominates.
   * - R15
     - A PMOS select with its well on VDDA costs linearity at the bottom of the swing.
     - high
     - PMOS select with its well on COL, the unselected pixels' junctions simulated on COL.
     - linearity at ss_cold, frame with the junction devices on COL.
     - Closed on the schematic. Select with its well on COL, the 252 unselected pixels as devices on COL, frame reads a lit row after a dark one, linearity at ss_cold 0.70% (0.39% from the readout against its 0.3% share).
   * - R16
     - The skew corners, not ss and ff, are the single-device extremes for 5 V devices.
     - high
     - VCONT range 0.21 to 0.51 V, the OTA floor at most 0.15 V at 70 C.
     - Crossing runs of pdbias and loop_ac at sf, 70 C, 3.6 V and fs, 0 C, 3.0 V.
     - Closed for the rows. VCONT spans 0.215 V at sf, 70 C, 3.6 V to 0.508 V at fs, 0 C, 3.0 V, pd_bias holds within 50.8 mV and f_u within 92 to 120 Hz (doc/crossings.md). The OTA's floor is still above VCONT at sf, 70 C (ota-floor).
   * - R17
     - Lag into and out of darkness lasts 5 to 9 frames.
     - low
     - A property of the technique at a fixed replica current, kept visible in the model and the datasheet.
     - The model's lag record, and a recorded transistor run of each step.
     - Closed. The lag records (make lag, doc/lag.md) ran every step at tt, ss_cold and ff_hot on the extracted pixel. Dark to 4 pA settles in 7 to 10 frames, and steps into darkness still read 22 to 39 e- after 60 frames. The model's lag cases match them within 11% (doc/model.md), and the datasheet gives them.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - The VRST net reaches the reset drains of the whole array (65 pF or more), so a 150 kOhm divider is still about 7.7 mV low at RST release after a bright row.
     - high
     - rst_ref buffers the divider with an NMOS follower of 3.5 uA into a poly sink, loaded by the whole array VRST net (65,536 reset drains and 65.5 pF of wire).
     - cg prints the VRST residual after a full row's reset charge. frame reads a dark pixel in a frame whose other columns change from dark to 1.0 V.
     - Closed on the schematic. VRST residual 0.06 mV at tt. The dark pixel reads 0.28 mV in the changed frame at tt.
   * - S2
     - OUTS and OUTR held only on capacitors are corrupted by a next stage that connects precharged sampling capacitors during the hold.
     - high
     - XFER stays closed from after SHR until just before the next SHS, and VALID strobes the next stage inside that driven window.
     - frame samples OUTS and OUTR onto 0.5 pF capacitors through switches closed by VALID, which otherwise hold the previous row's pair.
     - Closed on the schematic. A dark row read after a row of 8,500 e- reads 0.3 mV at tt.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - CI fails on a clean clone: the frame bench timed out at ten minutes at every corner while the other benches ran beside it.
     - high
     - Find where the frame's time goes and cut it without weakening the check, every time-out at least four times the bench's single run, pdbias and offset within 20 s a run.
     - ``.ci/run`` on a clean clone with an empty HOME, its wall time and the slowest bench's single run in the README.
     - Closed. The clock's breakpoints set the time points and device evaluation set the time. buf2's sinks went from 162 instances to 18 and the frame and power benches use KLU, so a frame run takes 121 to 142 s alone (note column-frame-runtime) and its time-out is 10 minutes. offset takes 12 s and pdbias 9 s a run.
   * - T2
     - The reset level follows VDDA (the FD lands at 1.13 to 1.63 V), so a supply step between a pair's two resets reads a dark pixel 56 mV high, and a fixed reference alone would leave the column load out of saturation at sf, 0 C, 3.0 V.
     - high
     - A VDDA-independent reference, the FD at 1.30 +/- 0.05 V after reset and at most 0.05 V/V, a column load with V_DSAT of 0.12 V or less and 50 mV of margin, VBP filtered at the column.
     - Project rows fd_reset_level, reset_supply_sensitivity and col_headroom, rst_ref_phase_margin and rst_ref_startup, at every corner and both temperature ends, and the crossing runs.
     - Closed. rst_ref is a bandgap loop around the VRST followers: the FD lands at 1.289 to 1.305 V, the sensitivity is -0.029 to -0.002 V/V, the loop's phase margin is 89 deg and it starts within 7.7 ms, at every corner, crossing and temperature end, within 14.3 uW at tt. The column load runs near weak inversion (V_DSAT 76 to 102 mV) with at least 238 mV of margin, and col_load holds a VBP filter capacitor. VRST spreads with 18 mV sigma under mismatch (listed as vrst-mismatch).
   * - T3
     - pdbias swept the FD from a fixed 1.3 V, so the fall from 1.13 V at fs, 0 C, 3.0 V was never run.
     - medium
     - Sweep from the FD's own reset level at each corner down by 1.0 V.
     - pdbias at every corner and crossing.
     - Closed. pdbias resets a pixel through a level shifter from rst_ref, reads its FD and takes the window from that level down by 1.0 V (note loop-pdbias-sweep).
   * - T4
     - cg, linearity and offset held VCONT at 0.35 V through 100 kOhm, so a 4 pA photodiode sat about 110 mV off 0 V at the corners.
     - medium
     - VCONT from the loop in every bench that holds pixels.
     - cg, linearity and offset print VCONT and the PD bias.
     - Closed. Those benches carry the loop and the gate line. The PD during an exposure stays within 41 mV of 0 V in linearity at the three corners.
   * - T5
     - The gate-line noise term takes sqrt(2) C_PD times the whole PD-node noise, which overstates it for integrations shorter than the loop's time constant, and VRST's noise is not counted.
     - medium
     - Weight the PD-node spectrum over each photocurrent's own integration, print the sqrt(2) bound apart and the term by source, add VRST's sampled noise.
     - noise at every corner and both temperature ends, a seeded transient check recorded in a note.
     - Closed. noise weights the far-end spectrum through each PD's transfer over the 75.5 us frame and over each photocurrent's longest integration (3.03 ms at 1 pA to 152 us at 20 pA), prints the sqrt(2) bound and the term by source, and adds VRST's noise sampled at two resets. The worst gate-line case is 1 pA over 3.03 ms, 8.4 to 9.5 e- at the corners and temperature ends, 99% of it replica shot noise, and read noise is 11.06 to 11.99 e- (noise bench runs of the netlists of commit 3d9fe4b, note noise-method). A seeded transient with a trrandom source on the gate line agreed with the weighting within 1.3 standard errors at 1 and 20 pA (note noise-weighting).
   * - T6
     - The second buffer's p-well to deep n-well junctions were left out, because adding the kit's diode broke the operating point.
     - medium
     - Find the cause and netlist the junctions.
     - offset, cg and frame with the junctions.
     - Closed with a capacitor. The combined kit card gives the pw2dn diode a series resistance of 900e-12 divided by its area, which no Newton step can converge across when the anode is off ground. The p-well junction is a 114 fF capacitor and the deep n-well's own junction is the kit's ps2dn diode (note column-buf2-dnw).

Review of the built specification
---------------------------------

With both configurations at SIGNOFF PASS, the landed design was reviewed again by reading it and by
simulating cases that no bench had tried. The figures below come from the CI run named in the
README, on the drawn pixel, col_load and dds and every other block from its schematic, unless a row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - U1
     - A bright spot reads dark: above about 57 pA the reset sample follows a fast-falling FD, so the pair shrinks as light grows, and at 1 and 3 nA the frame stops in ngspice.
     - high
     - An anti-eclipse clamp on the column during SHR, and a bench reading 0.1, 1 and 3 nA beside a dark pixel.
     - bench bright (bright_margin_mv, blooming_mv).
     - Open. Not built yet (listed in signoff/pending as bright).
   * - U2
     - The pair's FD reset noise was reported for one reset, while its two samples come from two independent resets.
     - medium
     - Report the pair's reset noise, the single reset's apart, the dark pair's whole noise, and the frame-store readout's noise.
     - noise prints reset_noise_e (pair), reset_single_noise_e, dark_pair_noise_e and cds_read_noise_e at every corner and both temperature ends.
     - Closed. noise prints the pair's reset noise, 29.8 to 33.6 e-, the single reset's, 21.1 to 23.7 e-, a dark pair's 30.3 to 34.1 e-, and the frame-store readout's 5.9 to 6.9 e- at the corners and both temperature ends (note noise-as-seen). The datasheet says how a frame store removes the reset noise.
   * - U3
     - The sequencer makes only one integration (75.5 us), so the operating range and the cg, linearity and noise exposures are out of its reach.
     - high
     - Exposure control by two configuration inputs, a shutter reset and blanking.
     - seq and bench exposure.
     - Open. Not built yet (listed in signoff/pending as exposure).
   * - U4
     - The drawn pixel has no photodiode and the column slice is wider than the pixel, so the core cannot tile.
     - high
     - Draw the photodiode's well, fit the slice to the pitch, draw the loop.
     - core.toml with the real pixel, two abutted columns, loop.toml.
     - Open. Not built yet (listed in signoff/pending as tiling and loop).
   * - U5
     - Noise common to a row (gate line 8.4 to 9.5 e- at 3 ms, VRST 3.2 to 4.2 e- over a pair) was added as if it were each pixel's own.
     - high
     - Print the row noise apart within 2 e-, filter the gate line below the integration's band, lower VRST's noise bandwidth.
     - noise prints row_noise_e (project row within 2 e-) and vrst_pair_e (project row within 1.5 e-).
     - Closed. The gate line is filtered at 0.50 to 0.65 Hz on the whole array, and the reset reference's array follower takes its gate through a filter of about 9 GOhm outside its loop. The gate-line term is 0.08 to 0.10 e-, VRST's pair noise at most 0.37 e- and the row noise at most 0.38 e- at the corners and both temperature ends, and 0.64 e- at the crossings (notes loop-gate-line-filter and column-rst-ref-noise, doc/crossings.md). Read noise is 5.1 to 6.1 e- at the corners and 4.9 to 6.5 e- at the crossings.
   * - U6
     - The loop was stable only into the whole array's gate line (35 to 39 deg with one column's share).
     - high
     - Compensate the loop at its own output VLOOP, feed the gate line through a filter with a start-up bypass released by the sequencer.
     - loop_ac on the whole array and loop_ac_small on 1/256 of it at every corner, the load record from 1/256 to twice the array at every corner and crossing, startup with the bypass as the sequencer drives it, filter.
     - Closed. The OTA drives VLOOP with 182 pF, and VCONT hangs from it through a biased weak-inversion resistor of 396 to 515 MOhm with 18 pF. The phase margin is 66.8 to 72.0 deg at the corners and 64.0 to 74.7 deg at the crossings, the same within 0.003 deg for every load from 1/256 to twice the array's. The bypass shifter closes the bypass without VDDD, settling takes at most 17.6 ms with the bypass as the sequencer drives it, the filter's DC error is within 0.08 mV and the bypass step within 0.065 mV (note loop-gate-line-filter).
   * - U7
     - col_headroom took V_DSAT from the bias block's diode, not from the column load.
     - medium
     - Measure V_DS and the saturation edge on the column load itself.
     - cg sweeps the drain of a second drawn column load on the column's VBP from COL's level at the reset sample, and takes the edge where its output conductance has doubled.
     - Closed. The load's headroom is 206 mV at ss_cold, smaller than the 309 mV that the bias diode's V_DSAT gave, and its saturation edge lies at 177 mV of V_DS there.
   * - U8
     - The PD-bias mismatch run reaches about 2 sigma with 20 samples, while 65,536 pixels need about 4.5 sigma.
     - medium
     - Print the mean and sigma of the PD bias over a population of pixels and their 4.5 sigma bound.
     - pdspread, project row pd_bias_spread within 100 mV over 20 mismatch samples at 0 and 70 C.
     - Closed. The population's 4.5 sigma bound is 52 to 69 mV over 20 samples at tt, 0 and 70 C, with a pixel sigma of 3.5 to 5 mV.
   * - U9
     - Start-up with IREP already flowing before VDDA rises was never run, and start-up with VDDD absent depended on a latch's random state.
     - medium
     - Run the case, and give the bypass's level shifter a defined state without VDDD.
     - startup cases d and e, ls prints bypass_without_vddd_error_mv (project row).
     - Closed. Both cases settle within the row (13.2 and 14.1 ms at ss_cold), and the bypass line stays at VDDA without VDDD at every corner and crossing (note logic-bypass-shifter).
   * - U10
     - The frame's start check stopped a mismatch sample whose PDREP sat 6 to 7.5 mV from 0 V, the OTA's own offset.
     - low
     - Check that the loop and the reference do not move before the sequencer starts, instead of PDREP's level.
     - frame prints start_drift_uv and stops above 20 uV.
     - Closed. The frame's start drift is 0.4 uV at tt.
   * - U11
     - rst_n released before the supplies are in range, or high through a VDDA dip, leaves VRST low behind open bypasses.
     - low
     - Datasheet: rst_n low until both supplies are in range.
     - None; a rule of use.
     - Closed in the datasheet.
