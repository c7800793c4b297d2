# Frame bench: run time

The frame bench runs the whole column on transistors for 244 us: the four pixels with their photodiodes, the column load, dds, buf2, rst_ref, the loop, the eleven level shifters, the array loads, and the sequencer in Icarus through `d_cosim`, clocked by a 1.8 V, 10 MHz clock with 2 ns edges through 50 Ohm. It judges the same eight pairs of the second and third frames as before. One run of the first cut took 204 s alone at tt on this machine, and it timed out at ten minutes when every bench of a clean-clone check ran at once. It now takes about 121 s alone at each of tt, ss_cold and ff_hot.

## Where the time went

We added `rusage all` after the transient and ran the first cut and the present bench alone at tt, on the schematic of commit 11c62ec:

| item | first cut | now |
|---|---|---|
| time points (rejected) | 74,876 (3,163) | 74,887 (3,171) |
| Newton iterations | 205,672 | 205,640 |
| equations | 2,590 | 1,744 |
| MOSFETs | 446 | 302 |
| analysis time | 203 s | 118 s |
| device load | 133 s | 82 s |
| factor and solve | 45 s | 20 s |

Almost every time point is set by the clock. Each of its four corners a period is a breakpoint, and after a breakpoint ngspice restarts the step at a tenth of the smaller of the last step and the gap to the next breakpoint, then at most doubles it each step. Every period of a quiet stretch therefore holds the same 26 points, at 0, 0.2, 0.6, 1.4, 2.0, 2.16, 2.48, 3.12, 4.4, 6.96, 12.08, 22.32 and 42.8 ns after each edge starts. A 30 us probe of the frame with the sequencer held in reset, so that only the clock ran, took 77% of the time of the same probe with its rows running, at 2.67 Newton iterations a point. The clock alone thus costs about 90 s of a run at tt. Device evaluation is two thirds of the time, so the run time follows the MOSFET count.

In the first cut, 162 of the 446 MOSFETs were buf2's sink units. The level shifters (the eleven of the IP and the one that strobes the next stage) hold 168.

## Changes

- The buf2 sinks are the same circuit with far fewer instances. Each sink was nine parallel strings of nine W 1 um, L 4 um units in series. Since the strings are identical, their internal nodes sit at the same voltages, so each series position is now one device of the same unit with mult 9, and a sink is nine instances instead of 81. The PDK scales each device's threshold mismatch by 1/sqrt(W L mult), so a position draws the spread of nine parallel units, as before. A frame run at tt with these sinks and without the deep n-well junctions printed the first cut's figures to the last digit. In 200 fixed-seed samples at tt, buf2's DC offset (FS less FR with both inputs at VDDA less 0.7 V) had a sigma of 0.83 mV with the first cut's sinks and 0.80 mV with these.
- The frame and power benches use KLU (`.options klu`). It factors and solves this matrix in two thirds of the time of the default solver and shortens the frame run from 149 s to 120 s at tt. The frame printed every figure equal to the default solver's run, except one FD level after reset and its dark droop, which moved by 10 uV and 1 uV.

The sink bench (one buf2 on the bias block, its inputs at VDDA less 0.7 V) gave the same figures for both sinks:

| corner | sink current | one VBN unit at 1.7 V | VBN capacitance of one column |
|---|---|---|---|
| tt | 470 nA | 572 nA | 1.51 pF |
| ss_cold | 396 nA | 488 nA | 1.52 pF |
| ff_hot | 620 nA | 740 nA | 1.50 pF |

The sink carries 0.82 of the current of one unit at 1.7 V, the same ratio as the first cut's strings.

The power bench went from 40 s to 21 s at tt and printed the same total_uw (45.55 uW).

## Tried and not kept

We ran each of these on the frame at tt, or on a 30 us probe of it, and compared it with the same deck under the configuration's settings.

- `.options bypass=1` lets a device whose voltages moved less than the tolerance keep its last evaluation. It cut the device load of the probe by a fifth. With KLU and a trtol of 7 as well, the lit pairs read 39 uV/e- against 49 uV/e- without it, and the dark FDs drooped by up to 7.5 mV, because the FDs and photodiodes move by microvolts a step.
- Restoring ngspice's usual trtol of 7 (`set xtrtol=7`, because any XSPICE device lowers it to 1) gave 11% fewer points and about a 10% shorter run. Pairs moved by at most 0.08 mV and gains by 0.04%, but every FD level after reset rose by 6.5 mV, five times its kT/C noise of 1.2 mV. A trtol of 2 or 3 saved 4% or 6% of the points and little time.
- Gear integration took 6% more points than trapezoidal in the probe.
- A clock with 1 ps source edges shaped to about 2 ns by 18 pF on its pad took three times the points, and a breakpoint-free trapezoid from a behavioural source took 2.3 times the points and made Icarus report time reversals. Edges shaped by the time-step control cost more than breakpoints.
- 5 ns clock edges gave 9% fewer points but only 3% less time in a 30 us probe. The clock keeps its 2 ns edges.

## Results

Schematic runs of `signoff sim signoff/enamel_dusk.toml frame` on commit 11c62ec with buf2's new sinks and deep n-well junctions, each run alone.

| corner | wall time | reads_ok | pair_f2_r0_mv | gain_f2_r1_uv_per_e | gain_f2_r3_uv_per_e |
|---|---|---|---|---|---|
| tt | 121 s | 4 | 0.308 | 49.46 | 49.37 |
| ss_cold | 123 s | 4 | 1.183 | 48.64 | 48.47 |
| ff_hot | 125 s | 4 | 1.396 | 50.27 | 49.86 |

On commit 37f9a1f, with the pixel, col_load and dds simulated from their extracted layouts and rst_ref on a bandgap with an amplifier loop (319 MOSFETs in the frame, 1,810 equations), the same bench took 142 s at tt (133 s in a second run), 125 s at ss_cold and 133 s at ff_hot, each alone but with other simulations sharing the machine. It read 4 pixels at each corner, with pair_f2_r0_mv at 0.895, 1.992 and 1.290 mV.

The run is still above 100 s. With the clock's 26 points a period costing about 90 s at tt, a shorter run needs fewer devices evaluated at each point or a looser time-step control, and the one we tried moves the FD's reset level. A bench time-out of four times the slowest single run is 9.5 minutes.
