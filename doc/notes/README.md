# Design notes

Each note records one design failure met while building the first cut, with its cause and its fix, or a block's design and its figures. Every figure in these notes comes from a schematic simulation, because no layout is drawn yet. Each was made with `signoff sim` on the bench and corner that the note names, at the stage of the design that the note describes, so later changes can have moved it. The current figures are those of the sign-off run in the project's README, and the crossing runs are in doc/crossings.md.

| note | subject |
|---|---|
| column-readout | the column's blocks, loads, timing and figures |
| column-fd-capacitance | C_FD from the pixel's devices alone was too small |
| column-select-coupling | the FD shifts when its row is selected |
| column-select-linearity | select width and readout linearity |
| column-col-settling | COL settling after a row is selected |
| column-rst-ref-bias | bias-line bounce coupled into VRST |
| column-rst-ref-level | VRST level across the corners |
| column-buf2-dnw | the second buffer's deep n-well junctions |
| loop-startup | the replica node at start-up and the timestep failure at low supply |
| loop-boost-sense | the slew boost was on at rest |
| loop-ota-reference | the OTA tail current at the corners |
| loop-ota-floor | the OTA's output floor and gain, with the record of attempts |
| loop-bias-lines | the other columns' load on VBP and VBN |
| logic-ls | the level shifter |
| logic-sequencer | the readout sequencer and its co-simulation harness |
| logic-cosim-clock | clock edges counted twice in co-simulation |
| logic-cosim-reset-state | the reset state at the operating point |
| noise-method | how the read-noise estimate is made |
| noise-ngspice-plots | ngspice traps in the noise deck |
| noise-stretch | why read noise misses the 12 e- stretch row |
