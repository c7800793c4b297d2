# pdbias: the sweep starts at the FD's own reset level

## Cause

pdbias swept every FD from a fixed 1.3 V down to 0.3 V, so the fall from 1.13 V to 0.13 V at fs, 0 C, 3.0 V, where the common gate's drain comes closest to its gate, was never run.

## Fix

The bench now resets one more pixel in a read slot (row selected, COL on a column load, RST through a level shifter with its line load, VRST from rst_ref on the array's VRST net and the FD metal of the column), reads its FD 2 us after RST falls, and sweeps the three test pixels from that level down by 1.0 V. It prints `fd_reset_v`, `fd_sweep_start_v` and `fd_sweep_end_v`. `pd_bias_mv` is now the magnitude of the largest excursion, as the row reads it, and `pd_bias_signed_mv` keeps its sign.

## Trap

A DC sweep run after the transient in the same control block started from the transient's last state and settled the loop at a wrong point (VCONT 0.471 V and every photodiode at 25 uV at tt, against 0.376 V and 44 mV from a fresh operating point). A `reset` between the two analyses restores the right point.
