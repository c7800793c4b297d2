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

RESULTS_TABLE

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

CI_TIME

## Layout of the project

| folder | content |
|---|---|
| `xschem/` | leaf cells: pixel, replica, ota, bias, rst_ref, col_load, dds, buf2, ls |
| `spice/` | levels above the leaves: loop, column, controls, enamel_dusk, and the array loads |
| `rtl/`, `tb/` | the readout sequencer and its testbench |
| `benches/` | ngspice decks, one a bench, and the bench-side photodiode and sequencer harness |
| `signoff/` | the sign-off configuration, the locked limits it includes, and the pending list |
| `doc/` | the design review table and a note for each design failure met |
