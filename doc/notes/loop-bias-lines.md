# Bias lines of the other columns

VBP and VBN reach all 256 columns, and the plan lists no load for them. An AC run of one column's col_load and buf2 sinks at tt gave 82 fF on VBP and 1.68 pF on VBN, so the other 255 columns put about 21 pF on VBP and 429 pF on VBN. These now sit in `spice/array_loads.spice` as `bias_lines`, and the top level, the loop's startup bench, the noise bench and the column benches all carry them.

With that load the startup bench at tt gave bias_start_ms = 1.33 ms on the 0.5 ms ramp, against the 1 ms row, because the bias block's 0.5 uA VBN feed needs about 0.8 ms to charge 429 pF. The feed is now four units (2 uA) into four parallel W 1 um L 4 um line devices, so each still matches a column unit at 0.5 uA. The same run then gave 0.57 ms at tt. The cost is about 5 uW at tt.

The extra capacitance also filters the bias block's noise on VBP, which the column load mirrors onto COL. In schematic runs of the noise bench at tt and 27 C, read noise fell from 13.4 e- to 12.2 e- once the load was in.
