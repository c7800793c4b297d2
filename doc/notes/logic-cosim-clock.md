# Clock edges counted twice in co-simulation

The first harness read the clock and reset pads through an adc_bridge with in_low = 0.6 V and in_high = 1.2 V. Between the two thresholds the bridge reports an unknown level, and Icarus treats both 0 to x and x to 1 as a posedge. Whenever ngspice placed a time step inside the 2 ns clock edge, the sequencer advanced twice. In a 30 us probe deck (the sequencer in d_cosim, bridges only, no transistors) the RST0 pulse came out 3.3 us wide instead of 4 us and SHS started after 17 clocks instead of 20, with the error changing from edge to edge.

Both thresholds of the input bridge now sit at VDDD/2, so the bridge has no unknown band. With that change the same probe gave RST0 at 4.0 us and a row of exactly 20 us, and the controls bench at tt prints controls_rst0_width_us = 4.0001 and controls_row_us = 20.
