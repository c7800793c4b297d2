# enamel-dusk

enamel-dusk is transistor-level IP on SKY130 for a low-light 3.3 V monochrome image sensor: one pixel
column of four pixels with its readout chain, and the global loop that holds every photodiode near
0 V. Each pixel puts a common-gate NMOS between its n-well photodiode and a small floating diffusion
(FD), so the photocharge moves from the photodiode's capacitance onto about 3 fF and the photodiode
sees almost no reverse bias. One loop sets the gate of every common gate. A single-stage
folded-cascode OTA with PMOS inputs holds a replica photodiode of twice the pixel's area at 0 V
through a replica common gate carried by a 5 pA replica current. The OTA drives its own node, VLOOP,
compensated there, and the array's gate line VCONT hangs from VLOOP through a low-pass filter of
about 450 MOhm, so a gate line of any size is only a load and the replica's noise is filtered below
the integrations' band. The main figure is read noise in electrons.

```
 IREP 5 pA <- PDREP -- replica (2x photodiode, common gate) --+
                 |                                            |
                 +--(-) ota (folded cascode) --> VLOOP (C_C) --+-- R_F (bypass while FILT low) --> VCONT (C_F)
       GND ------(+)        ^                                                                     |
                     bias (constant gm) --> VBP, VBN to every column              gate line (65,536 common gates)
 rst_ref (bandgap loop on a replica follower, filtered gate, bypass while FILT low) --> VRST (whole-array reset drains)
 PD0..PD3 --> pixel x4 --COL--> col_load (with the column's VBP filter)
                          COL --> dds (SHS/SHR onto C_S1/C_R1) --> buf2 (XFER onto C_S2/C_R2) --> OUTS, OUTR
 CLK 1.8 V --> sequencer (SystemVerilog) --> ls x11 (1.8 V to VDDA) --> RST[3:0] SEL_B[3:0] SHS SHR XFER, VALID
                                         --> ls_safe --> FILT, FILT_B (FILT_B closes both bypasses, also without VDDD)
```

The core (two pixels, the column load and the dds slice) is drawn in Magic Tcl, and every bench
simulates the extracted pixel, col_load and dds. The other blocks are simulated from their
schematics. A real-number SystemVerilog model of the column (doc/model.md) takes its parameters
from block runs at each corner and stands in for the column around the sequencer. The datasheet is
doc/datasheet.md.

![The drawn core](doc/core_layout.png)

## Results

Every figure below comes from the CI run of commit 40b0bbb (`.ci/run` on a clean clone with an
empty HOME, both configurations, 1128 s of wall time on 8 cores), at the corners tt (3.3 V, 27 C),
ss_cold (ss, 3.0 V, 0 C) and ff_hot (ff, 3.6 V, 70 C). Rows with temperatures also run each corner
at 0 and 70 C. "Worst" is the figure nearest its limit, and the corner where it occurred. The
netlist column says what the bench simulates: "drawn" means the extracted layouts of pixel,
col_load and dds with every other block from its schematic, and "schematic" means schematics only.
Both configurations ended SIGNOFF PASS.

| row | figure | limit | worst | at | netlist | status |
|---|---|---|---|---|---|---|
| read_tt | frame.reads_ok | at least 4 | 4 | tt | drawn | met |
| read | frame.reads_ok | at least 4 | 4 | every corner | drawn | met |
| pd_bias | pdbias.pd_bias_mv | at most 100 mV | 49.7 mV | ss_cold, 70 C | drawn | met |
| pd_bias_mismatch | pdbias.pd_bias_mv | at most 100 mV | 54.3 mV | tt, 70 C, sample 17 of 20 | drawn | met |
| pd_bias_stretch | pdbias.pd_bias_mv | at most 60 mV (stretch) | 47.0 mV | ff_hot | drawn | met |
| conversion_gain | cg.cg_uv_per_e | at least 25 uV/e- | 49.8 uV/e- | ss_cold | drawn | met |
| read_noise | noise.read_noise_e | at most 20 e- | 6.13 e- | ff_hot, 70 C | drawn | met |
| read_noise_stretch | noise.read_noise_e | at most 12 e- (stretch) | 6.13 e- | ff_hot | drawn | met |
| reset_noise | noise.reset_noise_e | reported | 29.9 to 33.4 e- (pair) | every corner | drawn | reported |
| linearity | linearity.inl_pct | at most 1% | 0.57% | ss_cold | drawn | met |
| column_offset | offset.offset_mv | sigma at most 1.5 mV | 0.88 mV | tt, 30 samples | drawn | met |
| settle | startup.settle_ms | at most 20 ms | 17.6 ms | ss_cold | schematic | met |
| bias_startup | startup.bias_start_ms | at most 1 ms | 0.64 ms | ss_cold | schematic | met |
| loop_phase_margin | loop_ac.pm_deg | at least 60 deg | 66.8 deg | ff_hot | drawn (pixel) | met |
| power | power.total_uw | at most 160 uW | 49.5 uW | tt | drawn | met |
| model_cg | model.cg_error_pct | at most 3% | 0.60% | ff_hot | model against drawn | met |
| seq_bench | seq.failures | 0 | 0 | no corner | model | met |
| seq_reset | seq.reset_unknowns | 0 | 0 | no corner | RTL | met |
| flow_routed | flow.route_violations | 0 | 0 | sky130hd | routed | met |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 77.4 ns | slow and fast, 5% derate | routed | met |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.12 ns | slow and fast, 5% derate | routed | met |
| core_conversion_gain | core.cg_uv_per_e | at least 25 uV/e- | 49.3 uV/e- | ss_cold | extracted core, schematic buf2 | met |

The drawn core passes DRC (KLayout and Magic), LVS (33 devices and 20 ports) and extraction, with
1,757 um2 of area and 193 fF of wiring, and `signoff/core.toml` ends SIGNOFF PASS. The project adds
rows of its own, all met in the same run.

| row | figure | limit | worst | at | netlist |
|---|---|---|---|---|---|
| dark_after_bright | frame.pair_f2_r0_mv | within 10 mV | 2.06 mV | ss_cold | drawn |
| loop_phase_margin_small | loop_ac_small.pm_deg | at least 60 deg | 66.8 deg | ff_hot | drawn (pixel) |
| filter_resistance | loop_ac.r_f_mohm | at least 50 MOhm | 411 MOhm | ff_hot | schematic |
| filter_corner | loop_ac.f_filter_hz | at most 5.3 Hz | 0.65 Hz | ff_hot | drawn (pixel) |
| filter_dc_error | filter.filter_dc_error_mv | within 2 mV | -0.072 mV | ss_cold, 70 C | schematic |
| bypass_step | filter.bypass_step_mv | within 2 mV | -0.065 mV | ff_hot | schematic |
| pd_bias_spread | pdspread.pd_bias_bound_mv | at most 100 mV | 69.1 mV | tt, 70 C, sample 17 of 20 | drawn |
| read_noise_budget | noise.read_noise_e | at most 8 e- | 6.13 e- | ff_hot, 70 C | drawn |
| row_noise | noise.row_noise_e | at most 2 e- | 0.38 e- | ff_hot, 0 C | drawn |
| vrst_pair_noise | noise.vrst_pair_e | at most 1.5 e- | 0.37 e- | ff_hot, 0 C | drawn |
| vrst_residual | cg.vrst_residual_mv | within 0.2 mV | 0.028 mV | ss_cold | drawn |
| col_headroom | cg.col_headroom_mv | at least 50 mV | 206 mV | ss_cold | drawn |
| fd_reset_level | reset_supply.fd_reset_level_v | 1.25 to 1.35 V | 1.291 V | ff_hot, 0 C | drawn |
| reset_supply_sensitivity | reset_supply.reset_supply_sensitivity_v_per_v | within 0.05 V/V | -0.021 V/V | ss_cold | drawn |
| rst_ref_phase_margin | rst_ref_ac.pm_deg | at least 60 deg | 87.8 deg | ff_hot | schematic |
| rst_ref_startup | rst_ref_startup.rst_ref_start_ms | at most 20 ms | 7.7 ms | ss_cold | schematic |
| ls_delay | ls.ls_delay_ns | at most 20 ns | 4.1 ns | ss_cold | schematic |
| bypass_without_vddd | ls.bypass_without_vddd_error_mv | within 10 mV | 0.000 mV | every corner | schematic |
| controls_delay | controls.controls_ls_delay_ns | at most 20 ns | 3.5 ns | ss_cold | schematic |

### Noise

The noise estimate comes from `.noise` runs and sampled kT/C, because ngspice has no periodic noise
analysis. The gate line and VRST are weighted by 2(1 - cos 2 pi f T) over the time between the
two ends of each difference, at the 75.5 us frame and at each photocurrent's longest integration
(3.03 ms at 1 pA). A pair's two samples come from two independent resets. A frame-store readout
subtracts OUTR of one frame from OUTS of the next, which share one reset, so the FD's reset noise
and VRST cancel in it while the column's own noise is weighted over an integration instead of
6.5 us. All figures in e- rms at the FD, drawn netlist, the run named above.

| figure | tt | ss_cold | ff_hot | worst at 0 and 70 C |
|---|---|---|---|---|
| read noise (read_noise_e) | 5.48 | 5.09 | 6.13 | 6.13 |
| pair reset noise (reset_noise_e) | 31.30 | 29.90 | 33.44 | 33.55 |
| single reset (reset_single_noise_e) | 22.13 | 21.14 | 23.65 | 23.72 |
| dark pair (dark_pair_noise_e) | 31.78 | 30.33 | 34.00 | 34.05 |
| row noise, gate line and VRST (row_noise_e) | 0.347 | 0.336 | 0.365 | 0.38 |
| frame-store readout (cds_read_noise_e) | 6.25 | 5.89 | 6.90 | 6.90 |
| gate line (gate_line_e) | 0.086 | 0.090 | 0.084 | 0.090 |
| VRST over a pair (vrst_pair_e) | 0.336 | 0.323 | 0.355 | 0.37 |

The gate-line term fell from 8.4 to 9.5 e- to under 0.1 e- behind the filter, and VRST's pair noise
from 3.2 to 4.2 e- to under 0.4 e- with the reset reference's filtered follower (notes
loop-gate-line-filter and column-rst-ref-noise). The read noise is now the column chain's own floor:
the column line, two kT/C pairs and the second buffer. The seeded transient check of the gate-line
weighting was rerun on the filtered line (note noise-weighting).

### Other figures

The real-number model (doc/model.md) takes its parameters from block runs at each corner and matches
the transistor chain's conversion gain within 0.14% at tt and ss_cold and 0.60% at ff_hot. The
sequencer's testbench runs around that model, and the sequencer goes through the stock OpenROAD flow
on sky130hd with no routing violation. Four faults are planted, each a patch applied to a copy: one
in the OTA's reference (caught by pd_bias), one in rst_ref's divider (caught by fd_reset_level, and
seen in the model's reset level), one in the layout (caught by LVS) and one in the sequencer's valid
flag (caught by seq_bench). The loop benches, startup, pdbias and noise also ran at the seven
crossings of the supply, temperature and process ranges on the filtered loop, outside CI
(doc/crossings.md). `signoff/pending` lists every budget of the plan that this design misses and
the parts of the plan beyond the specification not built yet (the anti-eclipse clamp, exposure
control and the tiled layout with the drawn loop).

The datasheet (doc/datasheet.md) gives the ports, timing, operating range, noise, lag and main curves.

## Running it

Two commands on a fresh machine, from the project's root. The first builds the netlists, the
layouts and the sequencer and reads a frame of two dark and two lit pixels at the typical corner.
The second is the test command, which runs the whole sign-off check on each configuration in
`signoff/`.

```
make frame
make check
```

The project needs the machine's `signoff` command, with ngspice, xschem, Icarus Verilog, Magic,
Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the sky130A
kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages it uses (make, Tcl and gnuplot) and
stops if one of these tools is missing. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI
prints.

| target | what it does |
|---|---|
| `make netlists` | xschem netlists of the leaf cells into `build/netlist/` |
| `make rtl` | the sequencer for the benches (`build/rtl/sequencer_bench.vvp`) |
| `make layout` | the drawn leaves and the core from `layout/*.tcl` into `build/layout/` |
| `make sim BENCH=noise CORNER=ss_cold` | one bench at one corner, on the drawn leaves |
| `make crossings` | every bench at the seven crossings, outside CI (doc/crossings.md) |
| `make doc/core_layout.png` | the picture of the core, from its GDS |
| `make test` | the measurement scripts' tests, and the sequencer's testbench around the model in Icarus |
| `make check` | the tests, then `signoff run` on each configuration |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd (also the bench flow) |
| `make model-params` | the model's typical-corner parameters, `model/params_tt.txt`, for the sequencer's testbench |
| `make model-records` | the model at the three corners with its photon-transfer record, outside CI |
| `make lag`, `make records` | lag on transistors, and the loop's curves, outside CI (doc/lag.md, doc/loop-records.md) |
| `make noise-weighting` | the seeded transient check of the gate-line noise weighting, outside CI |
| `make plots PLOTS_RUN=...` | the datasheet's curves in doc/plots from a sign-off run and the records |

`.ci/run` took 1128 s of wall time on 8 cores for the whole check on a clean clone with an empty
HOME (commit 40b0bbb, and 988 s for commit 88a68cf, which gave the same figures), every bench of a configuration running at once. The longest single runs are
the model bench (about 6 minutes a corner when the machine is loaded), frame (about 150 s), cg (95
to 125 s, of which the column-load sweep takes a third), the flow (about 95 s) and pdbias (14 to 90
s, listed as pdbias-runtime in `signoff/pending`). Each bench's time-out (`minutes`) is at least
four times its single run.

## Layout of the project

| folder | content |
|---|---|
| `xschem/` | leaf cells: pixel, replica, ota, bias, filter, rst_ref, col_load, dds, buf2, ls, ls_safe |
| `layout/` | Magic Tcl scripts of pixel, col_load, dds and core, and the picture's generator |
| `spice/` | levels above the leaves: loop, column, controls, enamel_dusk, core, and the array loads |
| `rtl/`, `tb/` | the readout sequencer and its testbench around the model |
| `model/` | the real-number column model, its bench of block runs and its typical parameters |
| `flow/` | the stock OpenROAD flow's script, configuration and constraints for the sequencer |
| `scripts/` | the driver of the lag and loop records |
| `benches/` | ngspice decks, one a bench, the bench-side photodiode, bypass and sequencer harness, and the noise bench's post script (noise.tcl) |
| `signoff/` | the two configurations, the locked limits they include, the crossings and the pending list |
| `tests/` | tests of the measurement scripts on inputs in `tests/cases/`, and the planted faults in `tests/faults/`, each a patch that sign-off applies to a copy |
| `doc/` | the datasheet and its curves (drawn by doc/plots.tcl), the model, lag and loop records, the design review table, the crossing runs and a note for each design failure met |
