# rst_ref: error amplifier offset that followed VDDA

## Cause

The reference closes its loop through a bandgap core whose error signal is small, so an offset at the amplifier's inputs reaches VRST many times over: 16 times with the first core (Q2 of eight units) and 11 times now, from operating points of the cell with 1 mV added in series with one input at tt. The amplifier must also drive G to VRST plus the followers' V_GS, 2.79 V at fs, 0 C, 3.0 V, which rules out a five-transistor stage with its output on an NMOS mirror.

We met two problems on the way, both in scratch operating-point decks of the cell alone on the vrst_net load, on the schematic:

- A symmetrical OTA with plain L = 20 um mirrors balanced with 1.25 mV between its inputs at tt and 2.8 mV at ss_cold. A DC sweep of the 5 V PMOS at a few nanoamperes gave an Early voltage of about 14 V at both L = 8 um and L = 20 um. The output mirror device sees all of a VDDA change while its diode sees none, so the offset would move by about 2.5 mV per volt of VDDA, some 40 mV per volt at VRST.
- A two-stage amplifier (PMOS pair, NMOS common source with a PMOS load) removed the drift, since VRST then moved by 0.05 mV per volt of VDDA at tt. Its load, though, was biased from the same follower current as its tail. Above the VRST pole the sense follower turns G into current that the load feeds back into G, and by hand this positive loop has a gain close to one against the common-source device, which leaves G with almost no damping. It was not built further.

## Fix

- The output stays a symmetrical OTA, with cascodes (MN3C, MN4C, gates on G) on the NMOS mirror outputs, so N3 and N4 sit at the same voltage whatever VDDA does.
- The PMOS mirror is self-cascoded (8/20 on the supply side, 8/2 on the output side). In a DC sweep a self-cascode raised the output resistance about eight times over a single L = 20 um device, and it needs only about 0.15 V above G. G stays at least 0.21 V below VDDA (fs_cold_low, rst_ref_ac).
- The tail comes from the sense unit through a 1:1 mirror. A change of tail current moves only the OTA's common mode, so this path adds no loop of its own.

The systematic offset is now at most 0.49 mV (ss_cold_res_low) and VRST moves by +2.4 to +5.1 mV per volt of VDDA statically, in rst_ref_ac and reset_supply at every corner, temperature end and crossing. The input pair (20/20, in its own well) and the mirrors (20/20 NMOS, 8/20 PMOS) were made large for the random offset, which the note on the reset level gives.
