# Design notes

Each note records one design failure met while building the column, with its cause and its fix, or a block's design and its figures. Each figure was made with `signoff sim` on the bench and corner that the note names, at the stage of the design that the note describes, so later changes can have moved it. Notes written before the core was drawn use schematic netlists throughout. From the layout notes on, pixel, col_load and dds are simulated from their extracted layouts and every other block from its schematic, and a note says so where it compares the two. The current figures are those of the sign-off run in the project's README, and the crossing runs are in doc/crossings.md.

| note | subject |
|---|---|
| column-readout | the column's blocks, loads, timing and first figures |
| column-fd-capacitance | C_FD from the pixel's devices alone was too small |
| column-select-coupling | the FD shifts when its row is selected |
| column-select-linearity | select width and readout linearity |
| column-col-settling | COL settling after a row is selected |
| column-load-headroom | the column load's V_DSAT at the FD's reset level, and the VBP filter |
| column-rst-ref-bias | bias-line bounce coupled into the first VRST follower |
| column-rst-ref-level | the reset level made independent of VDDA with a bandgap loop |
| column-rst-ref-amplifier | the reset reference's amplifier, its offset and its noise |
| column-rst-ref-startup | the reset reference's start-up |
| column-buf2-dnw | the second buffer's deep n-well junctions and the kit card that broke them |
| column-frame-runtime | where the frame bench's time goes, and the second buffer's sinks |
| column-frame-operating-point | the frame's operating point at sf, 0 C, 3.0 V |
| layout-core | the drawn core, its extraction and figures |
| layout-fd-coupling | FD coupled to the select and reset lines |
| layout-erased-contact | follower gate left open by an erase |
| layout-core-bench-bins | lumped select beyond the model's range |
| loop-startup | the replica node at start-up and the timestep failure at low supply |
| loop-boost-sense | the slew boost was on at rest |
| loop-ota-reference | the OTA tail current at the corners, and the reference stack |
| loop-ota-floor | the OTA's output floor and gain, with the record of attempts |
| loop-bias-lines | the other columns' load on VBP and VBN |
| loop-gate-line-drawn | the gate line's load from the drawn pixel |
| loop-pdbias-sweep | pdbias from the FD's own reset level, and its DC trap |
| logic-ls | the level shifter |
| logic-sequencer | the readout sequencer and its co-simulation harness |
| logic-cosim-clock | clock edges counted twice in co-simulation |
| logic-cosim-reset-state | the reset state at the operating point |
| noise-method | how the read-noise estimate is made |
| noise-ngspice-plots | ngspice traps in the noise deck |
| noise-drawn-names | the noise bench without device names inside drawn leaves |
| noise-stretch | read noise against the 12 e- stretch row, and where it is still missed |
| noise-weighting | the seeded transient check of the gate-line weighting |
| model-fd-capacitance | the FD capacitance that the model integrates on, and other failures met building the model |
| loop-gate-line-filter | the loop compensated at VLOOP, the gate-line filter and its bypass |
| loop-pd-spread | the PD-bias spread over a pixel population, and why it is a bench of its own |
| logic-bypass-shifter | the bypass level shifter and its supply detector |
| column-rst-ref-noise | the reset reference's filtered follower |
| noise-as-seen | the noise figures a user sees, and the noise bench's arithmetic |
