# Replica node at start-up

## Positive kick on PDREP

During a supply ramp the OTA's tail node rises by about 1 V and couples through the input device's gate capacitance onto PDREP, which has only IREP (5 pA) to pull it back. The first startup run showed PDREP near +0.95 V with VCONT held at its floor, a state that would last about 6 ms per volt. The replica has a diode-connected clamp NMOS (W 0.42 um, L 4 um) from PDREP to GND. It drains the kick to about 0.3 V in microseconds and carries almost no current at the settled point, where its drain and source are both near 0 V. The operating-point deck of the loop at ff_hot (70 C) shows 2.6 fA in the clamp and 1.6 pS across it, against 5 pA and 118 pS of the replica CG, so it moves the replica's current by 0.05% and its conductance by 1.4%. A run without the clamp has not been made, so it stays.

## Timestep failure at low supply

With IREP held at 5 pA from t = 0, the operating point at VDDA = 0 V already has PDREP forward-biased (-0.36 V at ss_cold). The diode-connected replica CG then pulls VCONT to -0.19 V and, through the output cascode, the folding node to -0.19 V. The tail node, the sink gates and the sense tails are left between reversed devices and forward-biased junctions that carry femtoamperes, and ngspice stops on a too-small timestep while VDDA is still under 0.45 V. A probe deck with one 0.5 ms ramp failed at the tail node at ss_cold and at the high sense tail at tt. Tying the input pair's well to VDDA or drawing the pair's n-well diode on the tail node only moved the failure to another node (the sink gate NB at ss_cold). With IREP rising with its loop's supply the same deck ran at tt, ss_cold and ff_hot.

The startup bench now ramps each loop's IREP with its supply, and its gear and 1 pS gmin overrides are gone, so it runs with the configuration's gmin of 1e-15 like every other bench. This is a change of stimulus, not of the circuit: a real replica current that is already flowing before VDDA rises would still leave the nodes above below ground, and no device that could hold them is able to conduct at that supply.

The table below is from the schematic runs that closed this failure, before the VBN line feed was strengthened and the OTA sinks were halved. The current figures are in the README.

| corner | bias_start_ms | settle_ms | settle, 10 us / 0.5 ms / 5 ms ramp (ms) | PDREP final (mV) |
|---|---|---|---|---|
| tt | 0.227 | 11.39 | 6.41 / 7.78 / 11.39 | 0.37 |
| ss_cold | 0.272 | 11.97 | 6.67 / 7.97 / 11.97 | 1.85 |
| ff_hot | 0.197 | 10.97 | 6.51 / 7.55 / 10.97 | 1.63 |
