# buf2: deep n-well junctions

## Cause

Each buf2 follower sits in its own p-well on a deep n-well, so its source node (FS, FR) carries the p-well to deep n-well junction, about 22 um by 17 um. Adding it to the schematic as the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` (anode on the follower source, cathode on VDDA, area 374 um2, perimeter 78 um) made the operating point of the offset, cg and linearity benches fail at tt ("Transient op failed, timestep too small", after gmin and source stepping). The junction is reverse biased by about 1.5 V there, and a deck with the one diode at that bias solves at tt, so the failure is one of convergence in the full chain. Its cause was not found.

## Fix

The junctions were taken out again, and the results in the column readout note are without them. They add capacitance on the follower outputs only, which slows the transfer onto C_S2 and C_R2 a little and does not move the DC levels. Until the model is understood, a capacitor of the junction's size at the follower source is the fallback for the estimate.
