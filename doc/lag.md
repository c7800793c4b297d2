# Image lag

Each pixel's photodiode sits at the bias that its CG needs to carry the photocurrent at the loop's VCONT. After a step of photocurrent it moves to its new bias with the time constant C_PD/g_s of the CG, and the charge C_PD·ΔV_PD that it gives up or takes back crosses onto the FD over the following frames. A pixel therefore reads short after the light rises and long after it falls, for several frames (the architecture plan, section Operation, and the design review, findings R8 and R17). These records give that lag on transistors for the steps that the datasheet lists. They run outside CI and are not sign-off rows.

## How the records were made

Every figure here comes from `tclsh scripts/records.tcl lag`, the command of `make lag`. The script writes `build/records/lag.toml`, a copy of the sign-off configuration with the benches lag and lag_cg_charge added, and runs them with `signoff sim` at tt, ss_cold and ff_hot without mismatch samples, the six cases of lag being its parameter `lag_case`. pixel, col_load and dds are simulated from their extracted layouts, as in sign-off, and the loop, rst_ref, buf2 and the level shifters from their schematics. The run took 15 min of wall time on two cores. Each case and corner leaves its table of frames in `build/records/lag/CASE_CORNER.csv` (generated, not committed), and the tables below are those of `build/records/lag/summary.md` from the same run.

The lag bench is built like cg. It holds the loop with the gate line and the other columns' bias lines, one column with rst_ref on the whole array's VRST net, the bench photodiode model on every PD, and the row controls at logic level through the level shifters, with 2 ns edges through 50 Ohm. Row 0's slot repeats every 80 us with the sequencer's timing, and rows 1 to 3 stay in reset. Before each of row 0's resets the other columns' FDs of that row are discharged by 1.0 V, so every reset draws a full row's charge from VRST.

| control of row 0 | in each 80 us frame (us) |
|---|---|
| SEL_B low | 0 to 10 |
| SHS | 2 to 3 |
| RST | 3.5 to 7.5 |
| SHR | 8.5 to 9.5 |
| XFER | 10.5 to 21.5 |

Each run starts from the operating point at its first photocurrent, with every pixel in reset, and holds that photocurrent for three frames. Pixel 0's photocurrent then steps with a 10 ns edge, 0.1 us after RST falls, so that the step starts an integration. The bright cases hold one frame at 100 pA (45,875 e-, about 2.4 times what the FD's 1.0 V swing holds) and then step again.

| case | frames after the last step |
|---|---|
| dark to 4 pA | 16 |
| 4 pA to dark | 60 |
| 4 pA to 20 pA | 12 |
| 20 pA to 4 pA | 12 |
| 4 pA, one 100 pA frame, 4 pA | 12 |
| 4 pA, one 100 pA frame, dark | 60 |

The charge of an integration is C_FD·ΔV_FD/q, where ΔV_FD is the FD's fall from the end of SHR to the end of the next frame's SHS. These are the instants at which the column samples the pair, 73.5 us apart, so the ideal charge is I·73.5 us/q (1,835 e- at 4 pA and 9,175 e- at 20 pA). C_FD is taken from a steady 4 pA frame of the same run: the last frame before the step where the run starts at 4 pA, and the run's last frame otherwise. It came out at 3.026 fF at tt, 3.040 fF at ss_cold and 3.005 fF at ff_hot, the same to four digits in every case, so a steady 4 pA frame reads its ideal by construction. The charge is not read through the column output. Each CSV also holds, for every integration, the column's pair (OUTR of the next reset less OUTS, after XFER) in mV, the PD's voltage at both samples and VCONT.

A case has settled from the first frame after its last step from which every later frame lies within the larger of 1% and 10 e- of the steady charge at the new photocurrent. That reference is 0 for dark and the run's last frame otherwise, because a steady 20 pA frame reads 0.4% (ss_cold) to 1.5% (ff_hot) under I·T/q. C_FD was taken over the 0.1 V fall of a 4 pA frame, and the FD's capacitance changes over the 0.5 V fall of a 20 pA frame. Frame 1 is the first frame at the new photocurrent.

The bench lowers ngspice's chgtol from 10 fC to 0.1 fC, because the FD holds only about 3 fC a volt and the default leaves its charge out of the time-step control. With the default, 100 ns and 10 ns steps differ by 0.15% on the 20 pA frames. With 0.1 fC they agree within 0.03% (probe runs of the 4 to 20 pA case at tt).

## Frames

### Dark to 4 pA

| frame | photocurrent (pA) | ideal (e-) | tt (e-) | ss_cold (e-) | ff_hot (e-) |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 6.988 | 3.301 | 28.94 |
| 1 | 4.00 | 1835 | -83.88 | -85.12 | -121.4 |
| 2 | 4.00 | 1835 | -124.4 | -125.0 | 69.48 |
| 3 | 4.00 | 1835 | -130.4 | -144.2 | 681.5 |
| 4 | 4.00 | 1835 | 48.75 | -39.54 | 1367 |
| 5 | 4.00 | 1835 | 605.3 | 365.7 | 1699 |
| 6 | 4.00 | 1835 | 1270 | 995.4 | 1800 |
| 7 | 4.00 | 1835 | 1644 | 1479 | 1827 |
| 8 | 4.00 | 1835 | 1779 | 1708 | 1833 |
| 9 | 4.00 | 1835 | 1819 | 1793 | 1835 |
| 10 | 4.00 | 1835 | 1831 | 1821 | 1835 |
| 11 | 4.00 | 1835 | 1834 | 1831 | 1835 |
| 12 | 4.00 | 1835 | 1835 | 1834 | 1835 |
| 13 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 14 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 15 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 16 | 4.00 | 1835 | 1835 | 1835 | 1835 |

### 4 pA to dark

After frame 16 only every tenth frame is shown. The CSV files hold every frame.

| frame | photocurrent (pA) | ideal (e-) | tt (e-) | ss_cold (e-) | ff_hot (e-) |
|---|---|---|---|---|---|
| 0 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 1 | 0 | 0 | 1371 | 1425 | 1329 |
| 2 | 0 | 0 | 701.5 | 755.4 | 668.9 |
| 3 | 0 | 0 | 463.7 | 503.0 | 444.8 |
| 4 | 0 | 0 | 343.7 | 372.9 | 333.1 |
| 5 | 0 | 0 | 271.9 | 294.4 | 266.8 |
| 6 | 0 | 0 | 224.4 | 242.2 | 222.9 |
| 7 | 0 | 0 | 190.8 | 205.4 | 191.9 |
| 8 | 0 | 0 | 165.8 | 177.8 | 168.8 |
| 9 | 0 | 0 | 146.6 | 156.6 | 151.0 |
| 10 | 0 | 0 | 131.3 | 139.7 | 137.0 |
| 11 | 0 | 0 | 119.0 | 126.1 | 125.6 |
| 12 | 0 | 0 | 108.7 | 114.8 | 116.1 |
| 13 | 0 | 0 | 100.1 | 105.3 | 108.2 |
| 14 | 0 | 0 | 92.81 | 97.28 | 101.4 |
| 15 | 0 | 0 | 86.50 | 90.35 | 95.60 |
| 16 | 0 | 0 | 81.04 | 84.34 | 90.54 |
| 20 | 0 | 0 | 64.86 | 66.54 | 75.59 |
| 30 | 0 | 0 | 43.89 | 43.60 | 56.31 |
| 40 | 0 | 0 | 33.85 | 32.62 | 47.06 |
| 50 | 0 | 0 | 28.35 | 26.20 | 41.83 |
| 60 | 0 | 0 | 24.48 | 22.03 | 38.49 |

### 4 pA to 20 pA

| frame | photocurrent (pA) | ideal (e-) | tt (e-) | ss_cold (e-) | ff_hot (e-) |
|---|---|---|---|---|---|
| 0 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 1 | 20.0 | 9175 | 6014 | 5634 | 6307 |
| 2 | 20.0 | 9175 | 9078 | 9049 | 9020 |
| 3 | 20.0 | 9175 | 9122 | 9137 | 9040 |
| 4 | 20.0 | 9175 | 9123 | 9138 | 9040 |
| 5 | 20.0 | 9175 | 9123 | 9138 | 9040 |
| 6 | 20.0 | 9175 | 9123 | 9138 | 9040 |
| 7 | 20.0 | 9175 | 9123 | 9138 | 9040 |
| 8 | 20.0 | 9175 | 9123 | 9138 | 9040 |
| 9 | 20.0 | 9175 | 9123 | 9138 | 9040 |
| 10 | 20.0 | 9175 | 9123 | 9138 | 9040 |
| 11 | 20.0 | 9175 | 9123 | 9138 | 9040 |
| 12 | 20.0 | 9175 | 9123 | 9138 | 9040 |

### 20 pA to 4 pA

| frame | photocurrent (pA) | ideal (e-) | tt (e-) | ss_cold (e-) | ff_hot (e-) |
|---|---|---|---|---|---|
| 0 | 20.0 | 9175 | 9123 | 9138 | 9041 |
| 1 | 4.00 | 1835 | 4429 | 4685 | 4166 |
| 2 | 4.00 | 1835 | 2216 | 2324 | 2131 |
| 3 | 4.00 | 1835 | 1929 | 1971 | 1900 |
| 4 | 4.00 | 1835 | 1860 | 1877 | 1850 |
| 5 | 4.00 | 1835 | 1842 | 1848 | 1839 |
| 6 | 4.00 | 1835 | 1837 | 1839 | 1836 |
| 7 | 4.00 | 1835 | 1836 | 1836 | 1835 |
| 8 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 9 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 10 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 11 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 12 | 4.00 | 1835 | 1835 | 1835 | 1835 |

### 4 pA, one 100 pA frame, 4 pA

Frame 0 is the bright frame.

| frame | photocurrent (pA) | ideal (e-) | tt (e-) | ss_cold (e-) | ff_hot (e-) |
|---|---|---|---|---|---|
| -1 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 0 | 100 | 45875 | 27372 | 27763 | 25172 |
| 1 | 4.00 | 1835 | 8666 | 9418 | 7300 |
| 2 | 4.00 | 1835 | 2375 | 2536 | 2237 |
| 3 | 4.00 | 1835 | 1961 | 2019 | 1919 |
| 4 | 4.00 | 1835 | 1869 | 1891 | 1855 |
| 5 | 4.00 | 1835 | 1844 | 1853 | 1840 |
| 6 | 4.00 | 1835 | 1838 | 1841 | 1836 |
| 7 | 4.00 | 1835 | 1836 | 1837 | 1835 |
| 8 | 4.00 | 1835 | 1835 | 1836 | 1835 |
| 9 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 10 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 11 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 12 | 4.00 | 1835 | 1835 | 1835 | 1835 |

### 4 pA, one 100 pA frame, dark

After frame 16 only every tenth frame is shown.

| frame | photocurrent (pA) | ideal (e-) | tt (e-) | ss_cold (e-) | ff_hot (e-) |
|---|---|---|---|---|---|
| -1 | 4.00 | 1835 | 1835 | 1835 | 1835 |
| 0 | 100 | 45875 | 27372 | 27763 | 25172 |
| 1 | 0 | 0 | 7767 | 8543 | 6403 |
| 2 | 0 | 0 | 1241 | 1427 | 1092 |
| 3 | 0 | 0 | 662.3 | 753.5 | 601.1 |
| 4 | 0 | 0 | 446.4 | 502.2 | 413.9 |
| 5 | 0 | 0 | 333.6 | 372.5 | 315.6 |
| 6 | 0 | 0 | 265.4 | 294.1 | 255.5 |
| 7 | 0 | 0 | 219.9 | 242.0 | 215.1 |
| 8 | 0 | 0 | 187.5 | 205.2 | 186.2 |
| 9 | 0 | 0 | 163.4 | 177.7 | 164.5 |
| 10 | 0 | 0 | 144.6 | 156.5 | 147.7 |
| 11 | 0 | 0 | 129.8 | 139.7 | 134.2 |
| 12 | 0 | 0 | 117.7 | 126.0 | 123.3 |
| 13 | 0 | 0 | 107.7 | 114.8 | 114.2 |
| 14 | 0 | 0 | 99.21 | 105.3 | 106.6 |
| 15 | 0 | 0 | 92.04 | 97.24 | 100.0 |
| 16 | 0 | 0 | 85.84 | 90.31 | 94.40 |
| 20 | 0 | 0 | 67.82 | 70.24 | 77.99 |
| 30 | 0 | 0 | 45.90 | 41.74 | 57.79 |
| 40 | 0 | 0 | 34.45 | 33.45 | 47.64 |
| 50 | 0 | 0 | 28.78 | 26.71 | 42.16 |
| 60 | 0 | 0 | 24.76 | 22.37 | 38.68 |

## Settling

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| dark to 4 pA | 9 | 10 | 7 |
| 4 pA to dark | not within 60 (24.5 e- at frame 60) | not within 60 (22.0 e- at frame 60) | not within 60 (38.5 e- at frame 60) |
| 4 pA to 20 pA | 2 | 2 | 2 |
| 20 pA to 4 pA | 5 | 5 | 4 |
| 4 pA, one 100 pA frame, 4 pA | 5 | 5 | 5 |
| 4 pA, one 100 pA frame, dark | not within 60 (24.8 e- at frame 60) | not within 60 (22.4 e- at frame 60) | not within 60 (38.7 e- at frame 60) |

A step into darkness can only come down to a dark pixel's own steady charge, taken here from frame 0 of the dark to 4 pA run at the same corner. Against that level:

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 pA to dark | not within 60 (dark level 6.99 e-) | not within 60 (dark level 3.30 e-) | 59 (dark level 28.9 e-) |
| 4 pA, one 100 pA frame, dark | not within 60 (dark level 6.99 e-) | not within 60 (dark level 3.30 e-) | 60 (dark level 28.9 e-) |

The first frame after each step, less the steady charge at the new photocurrent:

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| dark to 4 pA | -1919 (105% of the step) | -1920 (105% of the step) | -1956 (108% of the step) |
| 4 pA to dark | 1371 (74.7% of the step) | 1425 (77.7% of the step) | 1329 (72.4% of the step) |
| 4 pA to 20 pA | -3109 (42.7% of the step) | -3505 (48.0% of the step) | -2733 (37.9% of the step) |
| 20 pA to 4 pA | 2594 (35.6% of the step) | 2850 (39.0% of the step) | 2331 (32.4% of the step) |
| 4 pA, one 100 pA frame, 4 pA | 6831 | 7583 | 5466 |
| 4 pA, one 100 pA frame, dark | 7767 | 8543 | 6403 |

## What the runs show

- Between 4 and 20 pA the photodiode moves by about 49 mV (from +7.9 mV to -40.8 mV at tt). The first 20 pA frame misses 38 to 48% of the step and the read settles in two frames. The first 4 pA frame after 20 pA carries 32 to 39% of the step too much and settles in four or five frames, because the CG's g_s is five times lower at 4 pA. The 3,100 e- that the first 20 pA frame misses at tt is the charge of about 10 fF on the photodiode node over those 49 mV.
- A dark photodiode sits at +211 mV (tt), +207 mV (ss_cold) and +130 mV (ff_hot). After a step to 4 pA the photocurrent must first pull it down to the CG's bias, and the first three frames at tt, four at ss_cold and one at ff_hot read negative (-40 to -144 e-), with the FD rising by 2 to 8 mV in each. In the kit's model the CG lifts its drain as its source falls. lag_cg_charge puts 0.26 fF of this coupling on the FD at the dark level (+210 mV) and 1.6 fF at the 4 pA bias (+8 mV), against the 3 fF of C_FD (a 1 kHz probe of the extracted pixel at tt, VCONT 0.376 V, FD held at 1.3 V, `build/records/lag/cg_charge_tt.csv`). The read settles after 9 (tt), 10 (ss_cold) and 7 (ff_hot) frames.
- After a step into darkness the photodiode climbs back to its dark level while the CG carries less and less current, so the residual falls roughly as 1/n: at tt 1,371 e- in frame 1 (75% of the step), 131 e- in frame 10, 44 e- in frame 30 and 24 e- in frame 60. No corner came within 10 e- of 0 in the 60 frames run (4.8 ms). At the rate of frames 30 to 60 this would take about 160 frames (13 ms) at tt and 130 frames at ss_cold, an extrapolation that was not run. At ff_hot a dark pixel reads 29 e- a frame of its own (the FD's leakage at 70 C), so 0 is out of reach there, and the tail came within 10 e- of that level only in the last one or two frames of the run. On the column output the pair stays above 10 mV for 6 frames at tt and ff_hot and for 7 at ss_cold.
- The 100 pA frame drives the FD down to -0.14 V (tt), -0.15 V (ss_cold) and -0.04 V (ff_hot) and the photodiode to -150 mV, -156 mV and -103 mV, and it reads 25,200 to 27,800 e-. At the next reset sample the photodiode is still forward-biased (-95 mV at tt), so the FD has already fallen 90 mV by the end of SHR (1.205 V against 1.296 V) and the first 4 pA frame reads 8,666 e- at tt against 1,835 e-. It settles in five frames at every corner. Into darkness after the bright frame, the tail runs above that of the plain step from 4 pA, by 43% in frame 3 at tt, 10% in frame 10 and 1% in frame 60.

## Failures and what was not run

- With a 200 pA bright frame, ngspice stopped both bright cases at ss_cold (timestep too small at PD0, 324.5 us into the run and 67 us into the bright frame, with the photodiode at -0.290 V and the FD at -0.289 V). Probe runs with gear integration and with reltol 1e-4 stopped in the same frame. At tt and ff_hot both 200 pA cases ran in an earlier run of the same command, and the return to 4 pA settled in five frames there, as with 100 pA. The records use 100 pA at every corner.
- The steps into darkness did not settle within 10 e- of 0 in 60 frames at any corner (22.0 to 38.7 e- in frame 60). Longer runs were not made, to keep each case within a few minutes on one thread (about 3 min for 63 frames).
- The records were run without mismatch samples and at none of the crossings. The charge was not compared with the model's lag term, which is not built yet.

## Against the model

The real-number model's lag cases match these records within 11% in the first frame after each step, and within 4% for the steps between light levels (doc/model.md, section Lag against the transistor records). Two of its terms, the common gate's transcapacitance and the FD's clamp below ground, were added because the first model missed these records.
