# rst_ref: bias-line coupling into VRST

## Cause

The first rst_ref fed its level-shift diode from a VBP unit, took that current back out of the divider node with a VBN unit, and sank the VRST follower's current with seven VBN units. In the cg run at tt, VRST rose by 7 mV when a row was selected and was still 2 mV high when RST rose 2 us later. The column's COL step couples into VBP through the load's gate-to-drain capacitance, and any change of the diode current lands on the divider node through its 0.8 MOhm Thevenin resistance. The NMOS follower can only source current, so a rise of VRST decays at the sink's 3.5 uA into 80 pF. The same run had a second, false path, since the lumped unselected followers then had their gates on VRST and coupled the COL step straight into it.

## Fix

The level-shift diode now sits in series with the divider (VDDA, RT, the diode, RB, GND) and the follower sinks into a poly resistor, so rst_ref uses no bias line and keeps the ports VRST VDDA GND. The lumped unselected FDs got their own node, held near VRST through 1 GOhm. With both changes the cg run gives a VRST residual of 0.06 mV at tt, 0.12 mV at ss_cold and 0.03 mV at ff_hot after a full row's reset charge. The bias block should still decouple VBP and VBN, because col_load and the buf2 sinks see the same bounce.
