# Column: select device and readout linearity

## Cause

With the select M4 at W = 0.84 um, the linearity run at ss_cold gave 0.94% INL against the 1% limit, of which 0.66% came from the readout (follower, select and the dds switches) and only 0.01% from buf2. The residuals bowed, with the gain falling at the bright end. There COL is lowest, so M4's gate overdrive (COL less its threshold, since its gate goes to 0 V) drops to about 0.4 V at ss_cold and its drop under the load current grows with the signal.

## Fix

M4 was widened to W = 4 um (L = 0.5 um). With the unselected pixels' load scaled to half that width, the readout share fell to 0.29% at ss_cold. A longer follower (M3 at L = 1 um) was tried and made it worse (0.70% readout, 0.64% at the FD), because its larger bootstrapped gate capacitance makes C_FD depend on the level, so M3 stays at W = 0.42 um, L = 0.5 um. Scaling the unselected load to the full width brought the COL capacitance to about 3 pF, and the trade that followed is in the note on COL settling.
