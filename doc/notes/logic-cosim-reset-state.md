# Reset state missing at the operating point

d_cosim sets every output to logic 0 when it is loaded and does not run Icarus for the operating point. The sequencer's asynchronous reset therefore had no effect at time 0. In the probe deck, every RST line and every SEL_B line was at 0 V in the initial transient solution, so the pixels would have started with their rows selected and out of reset. The outputs only took the reset state at the first clock edge, 50 ns later. Inverting the ports with `~` and swapping the dac_bridge levels does not help, because the inversion is applied to the initial zero as well.

The harness now forces every line from the same reset input. An XSPICE OR gate on each RST and SEL_B line combines the sequencer's output with the inverted reset pad, and an AND gate on SHS, SHR, XFER and VALID combines it with the reset pad itself. While reset is asserted the lines therefore sit at their reset state from the operating point on, including the first 50 ns in which Icarus reports its registers as unknown. After release the gates pass the sequencer's registered outputs, which were already in their reset state from the clock edges seen during reset. The controls bench checks all twelve lines in the initial solution and fails if one is wrong.

The first version of the gates showed a 1.56 V spike on VALID in the first 0.3 ns. The subcircuit's port VALID and the d_cosim output node valid were one node, because SPICE names are not case sensitive. The sequencer's outputs are now named q_rst0 to q_valid inside the harness, and the controls bench prints controls_flush_valid_peak_v = 0 at tt.

A second limit of the same model is that one loaded vvp runs once. A deck with an `op` followed by `tran` got "This VVP simulation has already run and can not be reused", so every bench that includes the harness runs exactly one transient.
