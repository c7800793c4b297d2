# Frame bench: operating point at sf, 0 C, 3.0 V

## Cause

The crossing run of the frame bench at sf, 0 C, 3.0 V (`make crossings`, extracted leaves, build/signoff/crossings) read one pixel of four, and the dark pair after the bright row read -40.5 mV. ngspice's operating point had failed there (dynamic and true gmin stepping and source stepping all failed), and the transient op that stood in for it left the loop in its start-up state (VCONT -0.08 V, PDREP +0.58 V) and VRST at 1.71 V against 1.49 V. The frame then spent its flush and judged frames settling: the FD after reset fell from 1.55 V to 1.42 V across eight rows. Every other corner and crossing found its operating point and read four pixels.

## Fix

benches/readout_setup.spice, which the frame and power benches share, gives the solver starting guesses for VRST (1.49 V), VCONT (0.36 V) and PDREP (0 V). With them, true gmin stepping completes at sf, 0 C, 3.0 V and lands on the settled loop (VCONT 0.363 V, PDREP -0.05 mV) and reference (VRST 1.490 V). The frame now reads four pixels there, with the dark pair after the bright row at 0.72 to 1.99 mV over tt, ss_cold and sf, 0 C, 3.0 V (build/me/frame_ns). The guesses seed the solution only. The start of the loop and of the reference from a supply ramp is shown by the startup and rst_ref_startup benches.

The frame bench now also stops with an error unless it starts with PDREP within 5 mV of 0 V and VRST between 1.3 V and 1.7 V, so a false operating point can no longer pass as a slow read.
