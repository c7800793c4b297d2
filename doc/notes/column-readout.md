# Column readout

The column reads four pixels onto one line (COL) through each pixel's PMOS follower and PMOS select, samples the signal and the reset level onto C_S1 and C_R1 (dds), and copies the pair through two deep n-well NMOS followers onto C_S2 and C_R2 (buf2), which hold OUTS and OUTR for the next stage. rst_ref supplies VRST to every reset drain in the array.

## Blocks

| cell | ports | content |
|---|---|---|
| pixel (M3, M4), drawn | PD FD VCONT RST SEL_B VRST COL VDDA GND | follower W/L = 0.42/0.5 um in its own well on SRC; select W/L = 4/0.5 um with its well on COL |
| col_load | COL VBP VDDA | eight units of the VBP diode (W/L = 8/2 um), 4 uA, and a 12 um square MIM from VBP to VDDA (drawn) |
| dds | COL SHS SHS_B SHR SHR_B CS1 CR1 VDDA GND | transmission gates N 0.84/0.5 um and P 1.68/0.5 um, half-size dummies on the opposite phase, C_S1 = C_R1 = 0.5 pF, each four 7.9 um square cap_mim_m3_1 units in a common-centroid array (drawn) |
| buf2 | CS1 CR1 XFER XFER_B OUTS OUTR VBN VDDA GND | followers W/L = 20/15 um with body on source, sinks of nine series positions of nine parallel VBN units (0.5 uA, 324 um2), deep n-well junctions, transfer gates and dummies as in dds, C_S2 = C_R2 = 0.5 pF |
| rst_ref | VRST VDDA GND | bandgap core hung from VRST, an amplifier loop and a seven-unit NMOS follower (see the note on the reset level) |

The level above is the subcircuit `column` in `spice/column.spice`. Its ports are PD0 PD1 PD2 PD3 FD0 FD1 FD2 FD3 VCONT RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B VRST OUTS OUTR VBP VBN VDDA GND. rst_ref sits outside it, because it serves the whole array.

## Estimated loads

| net | estimate | where |
|---|---|---|
| COL | the other 252 pixels as one select and one follower of their summed size, 126 shared select wells, 252 follower wells, their FDs held near VRST, and 0.4 pF of wire (about 3 pF in all at tt, from an AC run of the lumped load) | `column` |
| FD0 to FD3 | drawn in the pixel since the core was laid out (about 2.8 fF of extracted wiring) | pixel layout |
| CS1, CR1 | 10 fF of wire each | `column` |
| VRST | 65,536 reset drains as one junction and 65.5 pF of wire (`vrst_net`), and for each row the other 255 columns as one reset device on that row's RST line and 0.77 pF of FD (`vrst_row`) | `spice/array_loads.spice` |

`vrst_array` is `vrst_net` with one `vrst_row`. The testbenches add the control line loads of `control_loads` and 0.5 pF on OUTS and OUTR.

## Timing

The benches read a row in a 20 us slot. SEL_B falls at the start, SHS is high from 2 to 3 us, RST from 3.5 to 7.5 us, SHR from 8 to 9 us, SEL_B rises at 9.5 us, and XFER is high from 10 to 19.5 us. SHS starts 2 us after SEL_B, rather than 0.5 us, because COL rises to VDDA while no row is selected and has to fall back to the signal level through about 3 pF. With the 0.5 us gap the dark pair differed by 2.1 mV at tt. Every exposure starts from a reset taken in a read slot with the row selected (see the note on select coupling).

## Results

The table below is from the first cut, before the reset reference, the column load and the drawn leaves changed. The present figures are in the README.


Schematic runs of the testbenches `cg`, `linearity` and `offset`, with the bias block (`bias`) driving VBP and VBN, its IB output loaded by a copy of the OTA's reference diode, and VCONT held at 0.35 V through 100 kOhm. Controls come from 1.8 V PWL sources through 50 Ohm with 2 ns edges and reach the column through the level shifters (`controls`).

| figure | tt | ss_cold | ff_hot | limit or budget |
|---|---|---|---|---|
| cg_uv_per_e (uV/e-) | 51.8 | 50.9 | 53.5 | at least 25 |
| c_fd_ff (fF) | 2.99 | 3.04 | 2.89 | about 3 |
| chain_gain | 0.967 | 0.965 | 0.965 | about 0.85 |
| fd_after_reset_v (V) | 1.38 | 1.16 | 1.60 | 1.30 at tt, 1.18 at ss_cold |
| vrst_v (V) | 1.54 | 1.31 | 1.79 | 0.44 VDDA |
| vrst_residual_mv (mV) | 0.06 | 0.14 | 0.03 | at most 0.2 |
| col_headroom_mv (mV) | 343 | 165 | 512 | at least 0 |
| inl_pct (% of 1.0 V) | 0.43 | 0.69 | 0.25 | at most 1, budget 0.5 |
| inl_readout_pct (%) | 0.25 | 0.39 | 0.19 | budget 0.3 |
| offset_mv, dark pair (mV) | -0.09 | -0.27 | 0.33 | |
| offset_mv, sigma of 30 samples (mV) | 0.70 | not run | not run | at most 1.5, target 0.8 |
| column_power_uw (uW), read slot | 9.2 | 6.9 | 12.8 | 50 |
| rst_ref_power_uw (uW) | 14.5 | 10.3 | 20.2 | 18 at tt |

At sf, 0 °C and 3.0 V (a scratch corner outside the locked set) the cg run gave 53.1 uV/e- and 39 mV of COL headroom at reset, and the linearity run gave 0.51% (0.27% from the readout). Of the offset sigma, 0.71 mV comes from buf2 and 0.08 mV from the pixel and dds. The dark pair at ff_hot includes 0.39 mV of FD droop in the 15.5 us exposure, which is leakage at 70 °C rather than column offset.

## Open points

- COL carries about 3 pF, not 0.4 pF, and its settling costs readout linearity at ss_cold (0.34% against a 0.3% share). The sequencer must leave 2 us between SEL_B and SHS.
- The FD metal, the reset level, the column headroom and the deep n-well junctions of this first cut were closed later, in the notes on the drawn core, the reset level, the column load headroom and the buf2 junctions.
