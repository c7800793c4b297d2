# enamel-dusk

enamel-dusk is transistor-level IP on SKY130 for a low-light 3.3 V monochrome image sensor: one pixel
column of four pixels with its readout chain, and the global loop that holds every photodiode near
0 V. Each pixel puts a common-gate NMOS between its n-well photodiode and a small floating diffusion
(FD), so the photocharge moves from the photodiode's capacitance onto about 3 fF and the photodiode
sees almost no reverse bias. One loop drives every common gate (VCONT). It holds a replica
photodiode of twice the pixel's area at 0 V through a replica common gate, carried by a 5 pA replica
current, with a single-stage folded-cascode OTA with PMOS inputs. The main figure is read noise in
electrons.

```
 IREP 5 pA <- PDREP -- replica (2x photodiode, common gate) --+
                 |                                            |
                 +--(-) ota (folded cascode) --> VCONT -------+--> gate line (65,536 common gates)
       GND ------(+)        ^                      |
                     bias (constant gm) --> VBP, VBN to every column
 rst_ref (bandgap loop around its followers) --> VRST (whole-array reset drains)
 PD0..PD3 --> pixel x4 --COL--> col_load (with the column's VBP filter)
                          COL --> dds (SHS/SHR onto C_S1/C_R1) --> buf2 (XFER onto C_S2/C_R2) --> OUTS, OUTR
 CLK 1.8 V --> sequencer (SystemVerilog) --> ls x11 (1.8 V to VDDA) --> RST[3:0] SEL_B[3:0] SHS SHR XFER, VALID
```

The core (two pixels, the column load and the dds slice) is drawn in Magic Tcl, and every bench
simulates the extracted pixel, col_load and dds. The other blocks are simulated from their
schematics. A real-number SystemVerilog model of the column (doc/model.md) takes its parameters
from block runs at each corner and stands in for the column around the sequencer. The datasheet is
doc/datasheet.md.

![The drawn core](doc/core_layout.png)

## Results

Every figure below comes from the CI run of commit 06e12cb (`.ci/run` on a clean clone with an
empty HOME, both configurations, 483 s of wall time on 8 cores), which gave the same figures as the
run of commit af3ff64 to four digits, at the corners tt (3.3 V, 27 C),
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
| pd_bias_mismatch | pdbias.pd_bias_mv | at most 100 mV | 56.7 mV | tt, 70 C, sample 17 of 20 | drawn | met |
| pd_bias_stretch | pdbias.pd_bias_mv | at most 60 mV (stretch) | 47.1 mV | ff_hot | drawn | met |
| conversion_gain | cg.cg_uv_per_e | at least 25 uV/e- | 49.8 uV/e- | ss_cold | drawn | met |
| read_noise | noise.read_noise_e | at most 20 e- | 12.0 e- | ss_cold, 70 C | drawn | met |
| read_noise_stretch | noise.read_noise_e | at most 12 e- (stretch) | 11.7 e- | ff_hot | drawn | met |
| reset_noise | noise.reset_noise_e | reported | 21.1 to 23.6 e- | every corner | drawn | reported |
| linearity | linearity.inl_pct | at most 1% | 0.57% | ss_cold | drawn | met |
| column_offset | offset.offset_mv | sigma at most 1.5 mV | 0.87 mV | tt, 30 samples | drawn | met |
| settle | startup.settle_ms | at most 20 ms | 14.6 ms | ss_cold | schematic | met |
| bias_startup | startup.bias_start_ms | at most 1 ms | 0.72 ms | ss_cold | schematic | met |
| loop_phase_margin | loop_ac.pm_deg | at least 60 deg | 82.6 deg | tt | drawn (pixel) | met |
| power | power.total_uw | at most 160 uW | 46.8 uW | tt | drawn | met |
| model_cg | model.cg_error_pct | at most 3% | 0.61% | ff_hot | model against drawn | met |
| seq_bench | seq.failures | 0 | 0 | no corner | model | met |
| seq_reset | seq.reset_unknowns | 0 | 0 | no corner | RTL | met |
| flow_routed | flow.route_violations | 0 | 0 | sky130hd | routed | met |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 77.4 ns | slow and fast, 5% derate | routed | met |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.12 ns | slow and fast, 5% derate | routed | met |
| core_conversion_gain | core.cg_uv_per_e | at least 25 uV/e- | 49.3 uV/e- | ss_cold | extracted core, schematic buf2 | met |

The read-noise stretch row (12 e-) is judged at each corner's own temperature. The read_noise row
runs 0 and 70 C, and its worst, 11.99 e- at ss_cold and 70 C, is also within 12 e-. At three
crossings outside CI it is not (doc/crossings.md). The drawn core passes DRC (KLayout and Magic),
LVS (33 devices and 20 ports) and extraction, with 1,757 um2 of area and 193 fF of wiring, and
`signoff/core.toml` ends SIGNOFF PASS. The project adds rows of its own, all met in the same run.

| row | figure | limit | worst | at | netlist |
|---|---|---|---|---|---|
| dark_after_bright | frame.pair_f2_r0_mv | within 10 mV | 1.99 mV | ss_cold | drawn |
| vrst_residual | cg.vrst_residual_mv | within 0.2 mV | 0.047 mV | ss_cold | drawn |
| col_headroom | cg.col_headroom_mv | at least 50 mV | 309 mV | ss_cold | drawn |
| fd_reset_level | reset_supply.fd_reset_level_v | 1.25 to 1.35 V | 1.292 V | ff_hot, 0 C | drawn |
| reset_supply_sensitivity | reset_supply.reset_supply_sensitivity_v_per_v | within 0.05 V/V | -0.021 V/V | ss_cold | drawn |
| rst_ref_phase_margin | rst_ref_ac.pm_deg | at least 60 deg | 89.4 deg | ff_hot | schematic |
| rst_ref_startup | rst_ref_startup.rst_ref_start_ms | at most 20 ms | 6.4 ms | ss_cold | schematic |
| ls_delay | ls.ls_delay_ns | at most 20 ns | 4.1 ns | ss_cold | schematic |
| controls_delay | controls.controls_ls_delay_ns | at most 20 ns | 3.5 ns | ss_cold | schematic |

The noise estimate comes from `.noise` runs and sampled kT/C, because ngspice has no periodic noise
analysis. The gate line's term is weighted over each photocurrent's integration, and its worst
case is 1 pA over its 3 ms longest integration, 8.4 to 9.5 e-, almost all replica shot noise. VRST's
noise at the pair's two resets adds 4.3 to 5.2 e-. The real-number model (doc/model.md) takes its
parameters from block runs at each corner and matches the transistor chain's conversion gain within
0.14% at tt and ss_cold and 0.61% at ff_hot. The sequencer's testbench runs around that model, and
the sequencer goes through the stock OpenROAD flow on sky130hd with no routing violation. Four
faults are planted, each a patch applied to a copy: one in the OTA's reference (caught by pd_bias),
one in rst_ref's divider (caught by fd_reset_level, and seen in the model's reset level), one in
the layout (caught by LVS) and one in the sequencer's valid flag (caught by seq_bench). Every bench
also ran once at the seven crossings of the supply, temperature and process ranges, outside CI
(doc/crossings.md). `signoff/pending` lists every budget of the plan that this design misses.

The datasheet (doc/datasheet.md) gives the ports, timing, operating range, lag and main curves.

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

`.ci/run` took 483 s of wall time on 8 cores for the whole check on a clean clone with an empty
HOME (commit 06e12cb, and 482 s for af3ff64), every bench of a configuration running at once. The longest single runs are
the model bench (143 to 163 s a corner), frame (121 to 142 s) and the flow (92 to 96 s).
Each bench's time-out (`minutes`) is at least four times its single run.

## Layout of the project

| folder | content |
|---|---|
| `xschem/` | leaf cells: pixel, replica, ota, bias, rst_ref, col_load, dds, buf2, ls |
| `layout/` | Magic Tcl scripts of pixel, col_load, dds and core, and the picture's generator |
| `spice/` | levels above the leaves: loop, column, controls, enamel_dusk, core, and the array loads |
| `rtl/`, `tb/` | the readout sequencer and its testbench around the model |
| `model/` | the real-number column model, its bench of block runs and its typical parameters |
| `flow/` | the stock OpenROAD flow's script, configuration and constraints for the sequencer |
| `scripts/` | the driver of the lag and loop records |
| `benches/` | ngspice decks, one a bench, and the bench-side photodiode and sequencer harness |
| `signoff/` | the two configurations, the locked limits they include, the crossings and the pending list |
| `tests/` | tests of the measurement scripts on inputs in `tests/cases/`, and the planted faults in `tests/faults/`, each a patch that sign-off applies to a copy |
| `doc/` | the datasheet and its curves (drawn by doc/plots.tcl), the model, lag and loop records, the design review table, the crossing runs and a note for each design failure met |
