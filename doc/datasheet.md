# enamel-dusk datasheet

enamel-dusk is one pixel column of a low-light 3.3 V monochrome image sensor on SKY130, with the global loop that biases every photodiode near 0 V. Its main figure is read noise in electrons.

## Design

Each pixel puts a long, narrow common-gate NMOS (W 0.42 um, L 8 um) between its n-well photodiode and a floating diffusion (FD) of about 3 fF. The photodiode's charge crosses the common gate onto the FD, so the conversion gain is set by the FD's small capacitance and not by the photodiode's, and the photodiode itself sits within about 50 mV of 0 V, where its dark current is lowest.

One loop sets the gates of all 65,536 common gates. A replica photodiode of twice the pixel's area carries the bench's 5 pA replica current through a replica common gate. A single-stage folded-cascode OTA with PMOS inputs holds that replica at 0 V, and a slew boost adds tail current while the replica is more than 50 mV off. The OTA drives its own node, VLOOP, which carries the replica's gate and a 182 pF compensation capacitor, so the loop keeps at least 64 degrees of phase margin with any gate line from one column's share to twice the array's. The array's gate line, VCONT, hangs from VLOOP through a filter resistor of about 450 MOhm (weak-inversion NMOS units biased by a twin of themselves) with 18 pF of its own, so the replica's shot noise reaches the photodiodes only below about 0.6 Hz. A bypass switch shorts the filter while the sequencer is in reset and until its 20 ms settle count expires, and whenever VDDD is absent, so start-up is as fast as without the filter. A constant-gm bias block with a start-up branch feeds the OTA, the filter, the column loads and the second buffers.

A pixel reads through a PMOS source follower in its own n-well, with a PMOS select whose well is on the column line (COL), onto a PMOS column load. The double delta sampling stage (dds) samples COL with transmission gates and half-size dummies onto C_S1 and C_R1 (0.5 pF MIM each). The second buffer (buf2) is a pair of deep n-well NMOS followers that copy the pair through transmission gates onto C_S2 and C_R2, which hold OUTS and OUTR for the next stage. The reset drains take VRST from rst_ref, a bandgap loop that regulates a replica follower, so the FD lands at 1.30 V after reset whatever VDDA does. The array's follower takes its gate from the loop through a filter of about 9 GOhm and 15 pF, bypassed with the gate line's filter during start-up, so VRST's own noise on a pair stays under 0.4 e-. Cross-coupled level shifters take the sequencer's 1.8 V controls to VDDA.

The readout sequencer is synthesisable SystemVerilog. A real-number SystemVerilog model of the column (doc/model.md) takes its parameters from block runs and carries the long records.

The core, two mirrored pixels with their column load and dds slice, is drawn in Magic Tcl and passes DRC and LVS. Every bench simulates the extracted pixel, col_load and dds.

![The drawn core](core_layout.png)

## Ports and supplies

| port | direction | meaning |
|---|---|---|
| PD0 to PD3 | analog | photodiode cathodes. The bench supplies each photodiode (the kit's n-well diode, 2.4 um x 2.4 um) and its photocurrent |
| PDREP | analog | replica photodiode node. IREP, 5 pA, is drawn from it to GND |
| VCONT | analog | gate line, fed from the loop through its filter (about 594 pF across the array) |
| VRST | analog | reset drain level from rst_ref, 1.49 to 1.50 V |
| RST_IN0 to RST_IN3, SEL_B_IN0 to SEL_B_IN3, SHS_IN, SHR_IN, XFER_IN | in, 1.8 V | the sequencer's controls |
| FILT_IN | in, 1.8 V | the sequencer's FILT. Low (or VDDD absent) closes the gate-line filter's and the reset reference's bypasses |
| RST0 to RST3, SEL_B0 to SEL_B3, SHS, SHS_B, SHR, SHR_B, XFER, XFER_B | out, VDDA | level-shifted row and column lines |
| FD0 to FD3 | analog | floating diffusions, for probing |
| OUTS, OUTR | out | signal and reset of the pair, each into 0.5 pF |
| VDDA | supply | 3.0 to 3.6 V |
| VDDD | supply | 1.62 to 1.98 V |
| GND | ground | the IP's only ground, which is also the substrate |

The sequencer's ports are clk (10 MHz), rst_n (active low), rst[3:0], sel_b[3:0], shs, shr, xfer, valid and filt. rst_n asserts every output at once, and a two-flop synchronizer releases them on the second clock edge after it rises. Hold rst_n low until VDDA and VDDD are within their ranges, and assert it again whenever VDDA leaves its range; release it once both are back. The gate line and VRST reach their levels only while the bypasses are closed, that is while FILT is low. A start that breaks this rule fails. If the settle count expires before the gate line and VRST are up, as when rst_n is released early in a slow supply ramp, or if VDDA dips while the sequencer runs, the bypasses stand open while VRST is low. VRST then recovers only through its filter of about 9 GOhm and 15 pF, far slower than the 20 ms count, and until it does the FD resets below its 1.30 V and loses its swing; any error left on VCONT likewise recovers only through the gate line's filter.

The IP works from 0 to 70 C.

## Row timing

A row takes 200 clocks of 100 ns and a frame four rows, 80 us. In row i's slot:

| clock | event |
|---|---|
| 0 | SEL_B[i] low |
| 15 | XFER of the previous row's pair opens |
| 20 to 30 | SHS, the signal sample |
| 35 to 75 | RST[i], which resets the FD. Its fall starts row i's next integration |
| 85 to 95 | SHR, the reset sample |
| 100 | SEL_B[i] high |
| 105 | XFER closes, and stays closed until clock 15 of the next slot |
| 125 to 10 of the next slot | VALID, if the pair comes from a full integration |

The integration runs from RST's falling edge to the next SHS, 75.5 us. The pair's two samples come from different resets. OUTS and OUTR hold row i's pair from its XFER to the next row's. In reset the sequencer holds every RST asserted and every SEL_B released, so the FDs idle at VRST. After reset it runs one flush frame and holds VALID low until the loop-settle count of 200,000 clocks (20 ms) has expired. FILT is low in reset and rises one clock after the settle count expires, which opens both filters' bypasses. The loop must therefore have settled within the count, which it does in 17.6 ms at worst from the start of supply ramps of up to 5 ms (bench startup).

## Operating range

The FD's 1.0 V swing holds 19,000 e- (C_FD of 3.05 fF). A photocurrent I fills it in C_FD x 1.0 V / I, which is the longest integration at that photocurrent. Photocurrents from 1 to 20 pA are in the specification. The row timing above integrates 75.5 us.

| photocurrent | electrons in 75.5 us | longest integration |
|---|---|---|
| 1 pA | 471 | 3.0 ms |
| 4 pA | 1,885 | 760 us |
| 4.5 pA | 2,120 | 680 us |
| 20 pA | 9,425 | 150 us |

With the sequencer's fixed 80 us frame, 1 to 20 pA gives 470 to 9,400 e-. The longer integrations in the table need a sequencer that holds a row's reset off for several frames, as the cg and linearity testbenches do with their own timing.

## Results

Every figure here is the worst over the corners tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, 0 C) and ff_hot (ff, 3.6 V, 70 C), at 0 and 70 C where the row asks for both. It comes from the CI run of commit 40b0bbb (`.ci/run` on a clean clone, both configurations SIGNOFF PASS). "Drawn" means the extracted pixel, col_load and dds with every other block from its schematic.

| row | specification | worst | at | from |
|---|---|---|---|---|
| dark and lit pixels read through the whole column | 4 reads | 4 | every corner | drawn |
| photodiode bias, 1 to 20 pA, FD falling 1.0 V | at most 100 mV | 49.7 mV | ss_cold, 70 C | drawn |
| the same, 20 mismatch samples | at most 100 mV | 54.3 mV | tt, 70 C | drawn |
| photodiode bias (stretch) | at most 60 mV | 47.0 mV | ff_hot | drawn |
| conversion gain | at least 25 uV/e- | 49.8 uV/e- | ss_cold | drawn |
| read noise | at most 20 e- | 6.13 e- | ff_hot, 70 C | drawn, .noise estimate |
| read noise (stretch) | at most 12 e- | 6.13 e- | ff_hot | drawn, .noise estimate |
| FD reset noise of a pair, reported | none | 29.9 to 33.4 e- | every corner | drawn |
| linearity, eight exposures | at most 1% of 1.0 V | 0.57% | ss_cold | drawn |
| column offset, 30 samples | sigma at most 1.5 mV | 0.88 mV | tt | drawn |
| loop settling after a supply ramp | at most 20 ms | 17.6 ms | ss_cold | schematic |
| bias start-up | at most 1 ms | 0.64 ms | ss_cold | schematic |
| loop phase margin, whole gate line | at least 60 deg | 66.8 deg | ff_hot | drawn pixel |
| power of loop, column and level shifters | at most 160 uW | 49.5 uW | tt | drawn |
| model's conversion gain against the transistors' | within 3% | 0.60% | ff_hot | model and drawn |
| sequencer testbench around the model | no failure | 0 | no corner | model |
| unknown outputs after reset | none | 0 | no corner | RTL |
| stock flow on sky130hd: routing violations | none | 0 | routed | flow |
| setup slack, slow and fast, 5% derate | at least 0 | 77.4 ns | routed | flow |
| hold slack, slow and fast, 5% derate | at least 0 | 0.12 ns | routed | flow |
| conversion gain of the drawn core | at least 25 uV/e- | 49.3 uV/e- | ss_cold | extracted core |

The design's own rows, in the same run:

| row | limit | worst | at | from |
|---|---|---|---|---|
| dark pixel after a bright row, other columns' reset charge changed | within 10 mV | 2.06 mV | ss_cold | drawn |
| loop phase margin, one column's share of the gate line | at least 60 deg | 66.8 deg | ff_hot | drawn pixel |
| gate-line filter's resistance | at least 50 MOhm | 411 MOhm | ff_hot | schematic |
| gate-line filter's corner on the whole array | at most 5.3 Hz | 0.65 Hz | ff_hot | drawn pixel |
| VCONT less VLOOP from leakage, bypass open | within 2 mV | -0.072 mV | ss_cold, 70 C | schematic |
| VCONT's step when the bypass opens | within 2 mV | -0.065 mV | ff_hot | schematic |
| bypass line without VDDD | within 10 mV of VDDA | 0.000 mV | every corner | schematic |
| PD bias over a pixel population, mean plus 4.5 sigma, 20 mismatch samples | at most 100 mV | 69.1 mV | tt, 70 C | drawn |
| read noise | at most 8 e- | 6.13 e- | ff_hot, 70 C | drawn |
| row noise (gate line and VRST) | at most 2 e- | 0.38 e- | ff_hot, 0 C | drawn |
| VRST's noise on a pair | at most 1.5 e- | 0.37 e- | ff_hot, 0 C | drawn |
| VRST at RST release after a row's reset charge | within 0.2 mV | 0.028 mV | ss_cold | drawn |
| column load's headroom at the reset sample | at least 50 mV | 206 mV | ss_cold | drawn |
| FD after reset | 1.25 to 1.35 V | 1.291 V | ff_hot, 0 C | drawn |
| FD reset level against VDDA | within 0.05 V/V | -0.021 V/V | ss_cold | drawn |
| reset reference's phase margin | at least 60 deg | 87.8 deg | ff_hot | schematic |
| reset reference's start-up | at most 20 ms | 7.7 ms | ss_cold | schematic |
| level-shifter delay | at most 20 ns | 4.1 ns | ss_cold | schematic |
| level-shifter delay in the sequenced harness | at most 20 ns | 3.5 ns | ss_cold | schematic |

The column load's headroom is its V_DS at the reset sample less the V_DS at which its own output conductance has doubled, found by sweeping the drain of a second drawn load on the column's VBP.

## Noise

All figures are in e- rms at the FD, estimated from `.noise` runs and sampled kT/C (ngspice has no periodic noise analysis), from the same CI run, drawn netlist. The gate line and VRST are weighted over the time between the two ends of each difference, at the 75.5 us frame and at each photocurrent's longest integration (3.03 ms at 1 pA).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| read noise of a pair | 5.48 | 5.09 | 6.13 |
| FD reset noise of a pair, two independent resets | 31.30 | 29.90 | 33.44 |
| FD reset noise of one reset | 22.13 | 21.14 | 23.65 |
| whole noise of a dark pair | 31.78 | 30.33 | 34.00 |
| row noise (gate line and VRST, common to a row) | 0.347 | 0.336 | 0.365 |
| frame-store readout | 6.25 | 5.89 | 6.90 |

The read noise is the root sum of these terms:

| term | e- rms over the corners and both temperature ends |
|---|---|
| pixel follower, select and column load | 3.3 to 3.9 |
| kT/C of C_S1 and C_R1 | 2.2 to 2.7 |
| kT/C of C_S2 and C_R2 | 2.3 to 2.9 |
| second-buffer followers and sinks | 2.2 to 2.7 |
| gate line, worst photocurrent and integration | 0.084 to 0.090 |
| VRST at the pair's two resets | 0.32 to 0.37 |

A pair's signal and reset samples come from two different resets, so a dark pair carries the FD's reset noise twice over, about 31 e- at tt, on top of the read noise. A back end with a frame store removes it. It keeps OUTR of each row from one frame and subtracts it from OUTS of the same row in the next frame. Those two samples share one reset, so the FD's reset noise and VRST cancel, and what is left is the frame-store figure above. The column's own low-frequency noise then counts over a whole integration instead of the 6.5 us between the pair's samples, which is why that figure lies a little above the pair's read noise. The row noise is the part that is the same in every pixel of a row and shows as banding.

At the seven crossings, outside CI, the read noise is 4.9 to 6.5 e- and the row noise 0.33 to 0.64 e- (doc/crossings.md).

## Main curves

The curves are drawn by `doc/plots.tcl` (`make plots`) from the CI run named under Results and from the record targets, which run outside CI (`make records`, `make lag`, `make model-records`). Each caption names its source. The photodiode-bias, loop and start-up curves were redrawn from `make records` on commit 40b0bbb. The photon-transfer and lag curves, and the lag figures below, come from records made before the gate-line filter (commit 06e12cb) and were not run again.

![Photodiode bias against photocurrent](plots/pd_bias.png)

Photodiode bias against photocurrent at 0 and 70 C, with the FD at mid swing, on the extracted pixel (`make records`). The bias falls about 20 mV for each doubling of the photocurrent and crosses 0 V near 5 pA. The worst point is 49.5 mV at 1 pA at ss, 70 C, against the 100 mV limit (dotted).

![Linearity](plots/linearity.png)

Deviation from the best-fit line, in % of the FD's 1.0 V, of the model's 64-point sweep (lines) and the linearity testbench's eight exposures on transistors (points), at 18.5 pA, from the CI run.

![Photon transfer](plots/ptc.png)

Variance of the model's pair against its mean over eight exposures at 20 pA, 512 seeded reads each, at tt (`make model-records`). The slope gives the conversion gain back to within 8% (doc/model.md).

![Read-noise terms](plots/noise_terms.png)

Read-noise terms at 70 C, referred to the FD, from the CI run. The gate line's term is its worst case, 1 pA over its longest integration of 3 ms, and VRST's is its pair noise over the same interval. Both are filtered to under 0.4 e-, so the column chain's own terms set the read noise.

![Loop gain and phase](plots/loop_gain.png)

Loop gain and phase at the three corners, broken at the OTA's input with the slew boost off, with the array's gate line behind the filter (`make records`, run of commit 40b0bbb).

![Phase margin against gate-line load](plots/pm_load.png)

Phase margin against the gate line's capacitance, from 1/256 of the array's line to twice it (`make records`, run of commit 40b0bbb). The compensation capacitor on VLOOP sets the margin, 66.8 to 72.0 deg, and the line behind the filter does not move it, so the IP serves an array of any size.

![Start-up](plots/startup.png)

VCONT after VDDA ramps of 0.5 ms and 5 ms at tt, with the bypass closed as the sequencer holds it (`make records`, schematic loop, run of commit 40b0bbb). VCONT is within 2 mV of its final 0.376 V 11.7 ms and 15.5 ms from the start of the ramp, before the bypass opens 20 ms after the supply is up, as it does when rst_n is held low until both supplies are within their ranges. Releasing rst_n early in a slow ramp, or keeping it high through a VDDA dip, fails: the bypasses are then open while VRST is still off its level (see rst_n under Ports and supplies).

![Lag](plots/lag.png)

Charge of the frames after a photocurrent step at tt, on the extracted pixel (points, `make lag`) and in the model (lines, the model bench of the CI run).

## Lag

The photodiode settles to a new bias with the time constant C_PD/g_s of its common gate, about 60 us at 4 pA, so a change of light leaves charge behind for several 80 us frames. These figures are from transistor runs of the extracted pixel (`make lag`, doc/lag.md). The first-frame figures are the charge that the frame lacks or carries beyond its settled value.

| step | first frame at tt | frames to settle (tt, ss_cold, ff_hot) |
|---|---|---|
| dark to 4 pA | 1,919 e- short | 9, 10, 7 |
| 4 pA to dark | 1,371 e- over | not within 10 e- after 60 frames |
| 4 to 20 pA | 3,109 e- short | 2, 2, 2 |
| 20 to 4 pA | 2,594 e- over | 5, 5, 4 |
| one frame at 100 pA, then 4 pA | 6,831 e- over | 5, 5, 5 |

A frame has settled when it is within 1% or 10 e- of its steady charge, whichever is larger. After a step into darkness the residue falls roughly as one over the frame count and is still 22 to 39 e- after 60 frames. Over-exposure clamps the FD below ground, and the next frame reads high. The model reproduces these steps within 11% in the first frame (doc/model.md).

## Limits of this design

Every row of the specification is met at the corners. The plan's budgets that this design misses are listed in `signoff/pending`, with their figures:

- The OTA's DC gain is 23 to 58 dB against its 60 dB budget, and its output floor leaves VLOOP less than the budgeted 50 mV above it at 70 C. The photodiode bias still stays within 51 mV at every corner and crossing (54.3 mV in the worst mismatch sample). Five attempts are recorded in the note loop-ota-floor.
- PDREP sits 2.9 mV from 0 V at ss_cold and 70 C against a 2 mV budget.
- C_PD at 20 pA is 8.8 to 10.9 fF against the 7.5 fF assumed for the gate-line budget. Behind the filter the gate-line term is under 0.1 e- all the same.
- The column line carries about 3 pF of unselected pixels' wells, so the column load runs at 4 uA.
- The loop draws 13.0 uW against its 10 uW share, the column offset sigma is 0.88 mV against 0.8 mV, and the linearity at ss_cold is 0.57% against 0.5%. All three are within their rows.
- VRST spreads with 26.6 mV sigma over mismatch, so the FD's 1.30 +/- 0.05 V window holds to 1.9 sigma, and no trim is built.
- pdbias takes up to about 90 s a run, because its DC sweep needs gmin stepping at most points with the filtered reference, against the 20 s planned.
- The photon-transfer slope of the model is 8% below its conversion gain over three seeds.
- col_load (19.3 um) and dds (21.2 um) are drawn wider than the 11 um pixel pitch, and the pixel's photodiode well is not drawn.
- Bright spots above about 57 pA still read lower as light grows (no anti-eclipse clamp yet), and the sequencer makes one 75.5 us integration.
