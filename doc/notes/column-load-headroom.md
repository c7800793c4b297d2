# Column load headroom at the reset level

## Cause

The column load was eight units of the bias line's PMOS diode (W 2 um, L 4 um) at 0.5 uA each, in strong inversion with a V_DSAT of about 0.2 V at sf, 0 C. Once the floating diffusion is held at 1.30 V after reset at every corner, COL at the reset sample sits about 1.3 V above it, so the load keeps only 95 mV of V_DS - V_DSAT at sf, 0 C, 3.0 V, and 4.5 mV with the FD at 1.40 V. A load out of saturation puts a step of several mV on every lit pair and none on a dark pair, which the linearity row does not see.

The V_DSAT of a mirror output is that of its diode at the same current density, so widening the load alone would only have raised its current.

## Fix

The bias core's PMOS pair and its VBN feed units (M1, M2, M5) and the eight load units are now W 8 um, L 2 um, at the same 0.5 uA each, so the load runs near weak inversion. A DC run of one unit at 0.5 uA (sf, 0 C, 3.0 V, schematic, scratch deck) gave V_DSAT 0.079 V against 0.205 V for the old unit. col_load also holds a 12 um by 12 um MIM capacitor from VBP to VDDA, so that every column decouples the bias line where it is used. With the other 255 columns (524 fF each on VBP) the bias diode's pole falls near 20 kHz.

The cg bench prints `col_headroom_mv`, the load's V_SD at the reset sample less its V_DSAT. The V_DSAT is read from the bias block's VBP diode, which has the load unit's geometry and current density and is never drawn, so the figure holds when col_load is extracted. It is the project row col_headroom (at least 50 mV).

| run (schematic, `signoff sim`, build/me) | tt | ss_cold | ff_hot | sf, 0 C, 3.0 V |
|---|---|---|---|---|
| col_load_vdsat_mv | 85.7 | 75.6 | 102.4 | 77.7 |
| col_headroom_mv | 602 | 437 | 746 | 315 |
| fd_after_reset_v | 1.376 | 1.162 | 1.601 | 1.228 |

These runs still have the old reset reference, so the FD sits below 1.30 V at ss_cold and sf, 0 C. At 1.35 V the COL level rises by about 0.12 V and the margin at sf, 0 C stays near 0.19 V. The new reference's runs are in the README.

Other figures moved in the same runs, which also took VCONT from the loop: the noise bench's column-line term fell from 6.1 to 7.2 e- to 3.4 to 3.9 e- over the three corners at 0 and 70 C, the linearity row at ss_cold rose from 0.70% to 0.78% (0.43% of it in the readout), and the startup bench's bias start-up time, which now charges 134 pF of VBP line, rose to 0.72 ms at ss_cold and 0.87 ms at ff, 70 C, 3.0 V against the 1 ms row.

## Headroom measured on the load itself

The headroom row took V_DSAT from the bias block's VBP diode, on the argument that it has the load unit's geometry and current density (finding U7). The cg bench now places a second drawn column load on the column's VBP, with a supply of its own, and after the reads sweeps its drain from COL's level at the reset sample up to 20 mV under VDDA in 5 mV steps. The saturation edge is the V_DS at which the load's output conductance has doubled from its value at the read. A 1% fall of the current was tried first, but channel-length modulation alone takes the current 1% down over about 80 mV at ss_cold, so that edge sat at 308 mV and said more about the load's output resistance than about its saturation. At ss_cold the load carries 3.2 uA at 384 mV of V_DS with its edge at 177 mV, so the headroom is 206 mV, against 309 mV from the diode's BSIM V_DSAT (cg at ss_cold, working tree of commit 40b0bbb). A 1 mV sweep made the ff_hot run take over 5 minutes, because every point needs gmin stepping with the filtered reference in the deck, so the step is 5 mV and the bench's minutes is 10.
