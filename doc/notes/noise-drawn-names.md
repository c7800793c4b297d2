# Noise bench on the drawn leaves

## Cause

The noise bench took the pixel's own CG out of the gate-line term, and the sampling switches out of the column term, by their per-device spectra (`onoise.m.xcolumn.xpixel0.xm1...`, `onoise.m.xcolumn.xdds.xmns...`). Once pixel and dds are drawn, every bench simulates their extracted netlists, whose devices are renumbered (the pixel's CG becomes X1, the dds switches X0 to X15 in an order set by the drawing), so the bench stopped at tt on missing vectors. Any redraw can renumber them again.

## Fix

The bench now reads no device inside a drawn leaf.

- Gate line. A zero-volt probe sits between the gate line's far end and the column's gates. An AC run through it gives the transfer from the gate to each PD, and the gate-line term is the noise at the line's far end times that transfer, on the same frequency grid as the PD noise runs. Whatever the PD node has beyond it is printed as `pd_node_cg_e` (the pixel's CG, with the photodiode junction). At tt the two split as before within 2% (gate_line_e 11.09 e- and pd_node_cg_e 30.8 e- on the extracted leaves, against 10.87 and 30.6 e- by device names on the schematic).
- Column line. The kit's closed switch gives negative thermal noise, so SHS and SHR are opened and the noise is read at COL, referred to the FD by the FD-to-COL gain. COL then lacks C_S1 (0.5 pF beside about 3 pF), which overstates the term slightly. At tt column_line_e is 3.47 e-, against 3.86 e- at C_S1 with the switches' spectra removed in the run before the leaves were drawn.
- The second buffer is not drawn, so its switches are still removed by name.

The figures are from `signoff sim` of the noise bench at tt on the extracted leaves (build/me/noise2) and on the schematic (build/me/noise).
