# pdbias: the sweep starts at the FD's own reset level

## Cause

pdbias swept every FD from a fixed 1.3 V down to 0.3 V, so the fall from 1.13 V to 0.13 V at fs, 0 C, 3.0 V, where the common gate's drain comes closest to its gate, was never run.

## Fix

The bench now resets one more pixel in a read slot (row selected, COL on a column load, RST through a level shifter with its line load, VRST from rst_ref on the array's VRST net and the FD metal of the column), reads its FD 2 us after RST falls, and sweeps the three test pixels from that level down by 1.0 V. It prints `fd_reset_v`, `fd_sweep_start_v` and `fd_sweep_end_v`. `pd_bias_mv` is now the magnitude of the largest excursion, as the row reads it, and `pd_bias_signed_mv` keeps its sign.

## Trap

The DC sweep of the loop with three test pixels is ill-conditioned when a node floats. The first version held the test pixels unselected with COL at 1.5 V, so each follower's source was left between an off select and a nearly forward-biased select junction. With the extracted pixel, the sweep at tt jumped to a false loop state between FD levels of 1.24 V and 0.82 V (VCONT 0.13 to 0.35 V against 0.376 V, every PD pulled 80 mV negative), and a finer sweep step or tighter abstol and vntol made it worse. Repeated operating points at single FD levels landed on the same false states. The test pixels are now selected onto a column load biased from the loop's VBP, so every node has a DC path, and VCONT holds at 0.3758 V over the whole sweep with either step.

The sweep also runs first, from the operating point, over 1.9 V to 0.1 V in 10 mV steps, and the window from the FD's reset level down by 1.0 V is taken from it, to within half a step. Run after the transient, the sweep had started from the transient's last state and needed a `reset`. The figures are from `signoff sim` at tt, ss_cold and ff_hot at 0 and 70 C on the extracted pixel (build/me/pdb8): pd_bias_mv 43.2 to 49.7 mV, and at tt the sweep runs from 1.342 V to 0.342 V.
