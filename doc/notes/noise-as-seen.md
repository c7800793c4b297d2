# Noise as a user sees it

The noise bench reported the FD's reset noise for one reset, while a pair's two samples come from two independent hard resets, and it added VRST and the gate line to each pixel's noise although both are common to a row (findings U2 and U5). It now prints:

| figure | what it is |
|---|---|
| read_noise_e | column, both kT/C pairs, second buffer, gate line and VRST's pair noise, in power |
| reset_noise_e | the pair's FD reset noise, sqrt(2 kT C_FD) / q |
| reset_single_noise_e | one reset's sqrt(kT C_FD) / q |
| dark_pair_noise_e | read and reset noise of a dark pair, in power |
| row_noise_e | gate line and VRST, common to a row, at the frame and at each photocurrent's longest integration, the worst taken |
| cds_read_noise_e | OUTS of one frame less OUTR of the frame before, which share one reset, so the FD's reset noise and VRST cancel. The column's noise is weighted over an integration less 6.5 us instead of over 6.5 us |
| vrst_pair_e, vrst_e | VRST's pair noise weighted over the time between the resets, and its sqrt(2) bound |

The frame-store figure is what a back end gets that keeps OUTR of each row for one frame and subtracts it from the next frame's OUTS. It removes the 30 to 34 e- of reset noise, at the price of the column's low-frequency noise over the longer interval, so it is a little above the read noise of the plain pair.

## The bench's arithmetic

The deck (benches/noise.sp) runs the operating point, the AC transfers and the .noise spectra, checks each, and writes them to its run folder. benches/noise.tcl, run by signoff as the bench's post step, does the arithmetic once for each term: the trapezoid integral, the weight 2(1 - cos 2 pi f T) averaged over each frequency step, the gate line's spectrum grouped by instance path (OTA, replica with its shot-noise injectors, bias, filter, wire), volts to electrons at C_FD or C_PD. The gate-line groups must add up to the whole within 0.5%, and every device to it within 0.1%, so a device added later is never dropped silently. tests/noise_test.tcl checks each procedure against known answers (white noise gives 2 S df, a single pole gives pi fp (1 - exp(-2 pi fp T))), picks worsts in both orders, and fails on missing, empty, ragged and garbled inputs. On the netlists before the filtered loop the reworked bench gave every earlier figure within 0.01%.

The column's noise run now starts at 0.1 Hz, because the frame-store interval reaches 3 ms. At ff_hot the closed XFER switch of the column reads NaN in its gate-line component (the kit's negative thermal noise of a fully-on switch), so such a vector counts as zero in the groups, and the 0.1% completeness check bounds what that drops.

## Results

The noise bench in the CI run of commit 40b0bbb, on the filtered loop and the quiet reference, drawn pixel, col_load and dds.

| figure (e- rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| read_noise_e | 5.48 | 5.09 | 6.13 |
| reset_noise_e | 31.30 | 29.90 | 33.44 |
| reset_single_noise_e | 22.13 | 21.14 | 23.65 |
| dark_pair_noise_e | 31.78 | 30.33 | 34.00 |
| row_noise_e | 0.347 | 0.336 | 0.365 |
| cds_read_noise_e | 6.25 | 5.89 | 6.90 |
| gate_line_e | 0.086 | 0.090 | 0.084 |
| vrst_pair_e | 0.336 | 0.323 | 0.355 |
