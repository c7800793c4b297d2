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
 VDDA --> rst_ref --> VRST (buffered, whole-array reset drains)
 PD0..PD3 --> pixel x4 --COL--> col_load
                          COL --> dds (SHS/SHR onto C_S1/C_R1) --> buf2 (XFER onto C_S2/C_R2) --> OUTS, OUTR
 CLK 1.8 V --> sequencer (SystemVerilog) --> ls x11 (1.8 V to VDDA) --> RST[3:0] SEL_B[3:0] SHS SHR XFER, VALID
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the sign-off run
`make check` of commit b74156b on a clean clone, at the corners tt (3.3 V, 27 C), ss_cold (ss,
3.0 V, 0 C) and ff_hot (ff, 3.6 V, 70 C). Rows with temperatures also run each corner at 0 and
70 C. "Worst" is the figure nearest its limit, and the corner where it occurred.

| row | figure | limit | worst | at | status |
|---|---|---|---|---|---|
| read_tt | frame.reads_ok | at least 4 | 4 | tt | met |
| read | frame.reads_ok | at least 4 | 4 | every corner | met |
| pd_bias | pdbias.pd_bias_mv | at most 100 mV | 50.1 mV | ss_cold, 70 C | met |
| pd_bias_mismatch | pdbias.pd_bias_mv | at most 100 mV | 59.5 mV | tt, 70 C, sample 17 of 20 | met |
| pd_bias_stretch | pdbias.pd_bias_mv | at most 60 mV (stretch) | 47.0 mV | ff_hot | met |
| conversion_gain | cg.cg_uv_per_e | at least 25 uV/e- | 50.9 uV/e- | ss_cold | met |
| read_noise | noise.read_noise_e | at most 20 e- | 13.9 e- | ss_cold, 70 C | met |
| read_noise_stretch | noise.read_noise_e | at most 12 e- (stretch) | 12.9 e- | ss_cold | missed |
| reset_noise | noise.reset_noise_e | reported | 21.0 to 23.2 e- | every corner | reported |
| linearity | linearity.inl_pct | at most 1% | 0.70% | ss_cold | met |
| column_offset | offset.offset_mv | sigma at most 1.5 mV | 0.69 mV | tt, 30 samples | met |
| settle | startup.settle_ms | at most 20 ms | 13.8 ms | ss_cold | met |
| bias_startup | startup.bias_start_ms | at most 1 ms | 0.66 ms | ss_cold | met |
| loop_phase_margin | loop_ac.pm_deg | at least 60 deg | 82.7 deg | tt | met |
| power | power.total_uw | at most 160 uW | 43.9 uW | tt | met |
| model_cg | model.cg_error_pct | at most 3% | | | pending, no model yet |
| seq_bench | seq.failures | 0 | | | pending, no model yet |
| seq_reset | seq.reset_unknowns | 0 | | | pending, no model yet |
| flow_routed | flow.route_violations | 0 | | | pending, no flow run yet |
| flow_setup | flow.setup_slack_ns | at least 0 ns | | | pending, no flow run yet |
| flow_hold | flow.hold_slack_ns | at least 0 ns | | | pending, no flow run yet |

The project adds four rows of its own, all met in the same run.

| row | figure | limit | worst | at |
|---|---|---|---|---|
| dark_after_bright | frame.pair_f2_r0_mv | within 10 mV | 1.31 mV | ss_cold |
| vrst_residual | cg.vrst_residual_mv | within 0.2 mV | 0.14 mV | ss_cold |
| ls_delay | ls.ls_delay_ns | at most 20 ns | 4.1 ns | ss_cold |
| controls_delay | controls.controls_ls_delay_ns | at most 20 ns | 3.5 ns | ss_cold |

The frame bench reads 2,800 e- and 8,500 e- pixels at 50.0 uV/e- at tt, and its dark pixels within
0.3 mV. The noise estimate is dominated by the gate line (10 to 12 e-) and comes from `.noise`
runs and sampled kT/C, because ngspice has no periodic noise analysis. The sign-off's last line for
this run was SIGNOFF OPEN, with the six pending rows above as its only failures.
`signoff/pending` lists them, every part of the specification not built yet, and every budget of
the plan that this first cut misses.

## Running it

Two commands on a fresh machine, from the project's root. The first builds the netlists and the
sequencer and reads a frame of two dark and two lit pixels at the typical corner. The second is the
test command, which runs the whole sign-off check on each configuration in `signoff/`.

```
make frame
make check
```

The project needs the machine's `signoff` command, with ngspice, xschem, Icarus Verilog and the
sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages it uses and stops if one of
these tools is missing. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI
prints.

| target | what it does |
|---|---|
| `make netlists` | xschem netlists of the leaf cells into `build/netlist/` |
| `make rtl` | the sequencer for the benches (`build/rtl/sequencer_bench.vvp`) |
| `make sim BENCH=noise CORNER=ss_cold` | one bench at one corner, on the schematic |
| `make test` | the sequencer's self-checking testbench in Icarus |
| `make check` | the tests, then `signoff run` on each configuration |

`.ci/run` took 254 s of wall time on 8 cores for the whole check, of which 243 s were the
sign-off run, on a clean clone with an empty HOME.

## Layout of the project

| folder | content |
|---|---|
| `xschem/` | leaf cells: pixel, replica, ota, bias, rst_ref, col_load, dds, buf2, ls |
| `spice/` | levels above the leaves: loop, column, controls, enamel_dusk, and the array loads |
| `rtl/`, `tb/` | the readout sequencer and its testbench |
| `benches/` | ngspice decks, one a bench, and the bench-side photodiode and sequencer harness |
| `signoff/` | the sign-off configuration, the locked limits it includes, and the pending list |
| `doc/` | the design review table and a note for each design failure met |
