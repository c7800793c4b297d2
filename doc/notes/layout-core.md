# Layout: the drawn core

The core is two pixels mirrored about their shared select well, the column load and the sampling slice (dds), stacked in one column about 24 um wide and 72 um tall. Each leaf is drawn by its own Magic Tcl script in `layout/` from the kit's layer types, and `layout/core.tcl` reads the three GDS files, places them and wires them. The level above the leaves is `spice/core.spice`. `signoff/core.toml` judges the core alone on its conversion gain after extraction.

| cell | size | content |
|---|---|---|
| pixel | 11.0 um x 4.62 um | one diffusion strip for PD, the 8 um common gate, FD, the reset gate and VRST; the follower in its own well tied to SRC; the select in a COL well that reaches the top edge; a met2 FD plate over a met1 ground plate |
| col_load | 19.3 um x 12.5 um | the eight W=8 L=2 gates on one diffusion with VDDA at both ends, and the 12 um square VBP filter MIM over them with its bottom plate on VDDA |
| dds | 21.2 um x 47.8 um | both transmission gates with their half-size dummies beside the capacitor side, and C_S1 and C_R1 as four 7.9 um MIM units each |
| core | 24.3 um x 72.3 um | dds at the bottom, col_load above it, the two pixels 1.5 um clear of the load's MIM |

## Lines and ports

Row lines (RST, VCONT and the ground rail on met1, SEL_B on met2) run across the pixel, and column lines (COL, VRST, VDDA on met3) run along it, so pixels abut in an array. Every port of each cell has a label on its metal in that cell. In the core, COL leaves the pixels' met3 line through a via2 and runs down on met2 through the load's COL bar to the switches. VDDA joins the load's MIM bottom plate directly and reaches the switches on a met2 line at the right. On the left, GND is tied between the two pixels and the dds, and VCONT between the two pixels.

## Floating diffusion

The FD's wire is a met2 plate of 3.4 um x 1.33 um over a met1 ground plate, with a met2 ground guard between the plate and the select line. Magic puts 2.81 fF of wiring on FD in the extracted pixel: 2.10 fF to GND, 0.24 fF to VCONT, 0.15 fF to COL, 0.12 fF to SRC, 0.10 fF to SEL_B and less to the rest. The estimated 2.3 fF of FD metal in the column level is not needed once the pixel is drawn.

The photodiode's n-well is not drawn. The specification makes the photodiode the testbench's model, the kit's n-well junction of 5.76 um2 and 9.6 um. Magic would extract a drawn well as a linear capacitance to the substrate (120 aF/um2, about 0.7 fF) on top of that model, so the pixel ends at its PD terminal on met1 and the junction is counted once, in the testbench. An array must add the photodiode's area to the pixel.

## Sampling capacitors

C_S1 (A) and C_R1 (B) are placed as A B / B A / B A / A B in two columns, so both centroids coincide and each capacitor has two corner and two edge units. There are no dummy units. The pair difference sees a capacitor mismatch only through the switches' residual charge, and the kit gives a unit of 62.4 um2 a mismatch of 0.06%, so gradients are all the array has to cancel. The top plates are joined on met4, A along the centre gap and B around the outside, without crossings. Magic finds 5.7 fF between the two top plates along the 63 um of edges where an A unit faces a B unit. `xschem/dds.sch` holds the eight units as separate instances (CS1A to CS1D, CR1A to CR1D), 499 fF per side as before.

## Results

Extracted layout, `signoff run signoff/core.toml`: DRC clean in KLayout and Magic, LVS matches every device and the 20 ports, core.area_um2 = 1757 and core.wiring_fF = 193.4. The leaves, checked alone in a scratch configuration, gave pixel.area_um2 = 53.4, col_load.area_um2 = 241.3 and dds.area_um2 = 1013.8, with the same three checks clean.

The core testbench in the same run, on the extracted core:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cg_uv_per_e (uV/e-) | 49.5 | 49.0 | 49.9 |
| c_fd_ff (fF) | 3.07 | 3.10 | 3.04 |
| chain_gain | 0.951 | 0.947 | 0.949 |
| fd_after_reset_v (V) | 1.344 | 1.131 | 1.568 |

The cg testbench at tt, run on a scratch copy of the models configuration with the three leaves extracted and the FD metal estimates removed from the column, gave 50.0 uV/e-, C_FD = 3.04 fF and the FD at 1.343 V after reset. The same testbench on the schematic with the estimates gave 50.9 uV/e-, 2.99 fF and 1.376 V. The reset pedestal grows by 33 mV. By charge sharing, the 0.04 fF between the FD's wire and RST accounts for most of it.

## Extracted device names

The extraction numbers devices in Magic's order, so a testbench that probes a device by its schematic name finds nothing. In the drawn cells as they are now:

| cell | extracted | schematic |
|---|---|---|
| pixel | X0, X1, X2, X3 | M4 (select), M1 (common gate), M3 (follower), M2 (reset) |
| dds | X0, X4, X13, X15 | MPS, MPR, MNS, MNR |
| dds | X5, X6, X14, X3 | MDNS, MDPS, MDNR, MDPR |
| dds | X1, X9, X10, X11 and X2, X7, X8, X12 | the C_S1 and the C_R1 units |

The noise testbench's `onoise.m.xcolumn.xpixel0.xm1.msky130_fd_pr__nfet_g5v0d10v5` becomes `onoise.m.xcolumn.xpixel0.x1.msky130_fd_pr__nfet_g5v0d10v5`, and the dds switches become `x13` (MNS), `x0` (MPS), `x5` (MDNS), `x6` (MDPS), `x15` (MNR), `x4` (MPR), `x14` (MDNR) and `x3` (MDPR). Any change to a drawing can renumber them.

## Line loads of the drawn pixel

Magic's wiring capacitance on each line of one pixel, device terminals not included:

| net | wiring per pixel | estimate in use |
|---|---|---|
| VCONT | 3.68 fF (1.74 fF to GND, 1.14 fF to RST, 0.24 fF to FD) | 1 fF in the gate line |
| RST | 2.93 fF | 1.5 pF a row line, gates included |
| SEL_B | 2.32 fF | 1.5 pF a row line, gates included |
| COL | 2.86 fF, of which 1.29 fF is the pixel's half of the select well | 0.2 pF of wire for the column |

The gate line of 65,536 pixels therefore carries about 65,536 x (5.39 + 3.68) fF = 594 pF rather than 419 pF. The core testbench loads COL with 400 fF for the wire over the other 254 pixels, from the 1.57 fF a pixel without the well.

## Open points

- The gate line of the loop is about 40% heavier than its estimate, which lowers the loop's unity gain.
- col_load (20 um) and dds (21 um) are wider than the pixel pitch of 11 um. An array needs them folded to the pitch or shared between columns.
- The core testbench reads the extracted core through the schematic buf2.
