# Column: COL settling

## Cause

With the wide select (W = 4 um) and the 252 unselected pixels' wells and select junctions on COL, the line carries about 3 pF at tt, against the 0.4 pF first estimated. The n-well sidewall (0.58 fF/um at 0 V) dominates. While no row is selected the load pulls COL to VDDA, so each read starts with COL falling about 1 V. In the offset run at tt with SHS 0.5 us after SEL_B and a 2 uA load, the dark pair differed by 2.1 mV, all of it at C_S1 and C_R1, and the linearity run at ss_cold gave 1.01% INL (0.84% from the readout). Moving SHS to 5 us after SEL_B left the readout share almost unchanged (0.54%), so most of the remaining error arises during the 1 us SHS window itself, where C_S1 still holds the previous read and pulls COL away from its level.

## Fix

SHS now starts 2 us after SEL_B, and col_load carries 4 uA (eight units) instead of 2 uA. The dark pair then differs by 0.11 mV at tt, and the linearity run gives 0.65% at ss_cold with 0.36% from the readout (0.69% and 0.39% once the controls came through the level shifters). That is within the 1% limit but above the 0.3% that the follower and select are allowed. The sequencer must keep at least 2 us between SEL_B falling and SHS rising. The rest of the readout error is a row-to-row memory on C_S1, and a longer SHS or a smaller COL load would reduce it. Both are open.
