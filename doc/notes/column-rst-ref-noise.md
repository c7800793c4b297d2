# Quiet reset reference

A pair's two samples come from two resets one integration apart, so VRST's noise between them lands on every pair of a row alike. With the bandgap loop driving the array's follower directly, that pair noise was 3.2 to 4.2 e- at the 3 ms integration (finding U5), mostly the loop's own amplifier mirrors and input pair, with the PNPs' flicker noise at long integrations.

The loop now regulates a replica follower, MFR, and the array's follower, MF, takes its gate through a low-pass filter outside the loop. The filter is a long PMOS, MPR, biased to about 8.8 GOhm by a diode-connected twin, MPD, with CF (14.6 pF) on MF's gate, so its pole lies near 1.2 Hz. A PMOS switch, MBY, shorts MPR while BYPASS is high (the sequencer's reset and settle count, and whenever VDDD is absent), so the reference starts as fast as before. MPR, MPD and MBY share one n-well tied to the loop node, so the filtered node's junctions sit at zero bias and leak nothing.

| part | size | reason |
|---|---|---|
| MF, array follower | 7 x 10 / 1 um | about 4 uA, whose gm alone recovers a row's reset charge on VRST |
| RS | res_high_po 0.35 x 360 um | MF's only load |
| MFR, replica follower | 2 x 7.1 / 1 um | MF's current density, so its output sits within 0.2 to 5.7 mV of VRST |
| RA, RB, R1A, R1C, R3 | 658.7, 2945, 1156.8, 1156.8, 320 um long | core and replica within 0.84 uA so that the whole fits 18 uW; R1 and RA set VRST at 1.495 V, flat from 0 to 70 C |
| CG | 4 MIM units, 3.7 pF | the loop's compensation, about 88 deg with the bypass open or closed |
| MPR | PMOS 0.42 / 20 um | the filter resistor |
| MPD | PMOS 4 x 10 / 1 um on 0.6 nA | sets MPR's gate, so its resistance follows the corners |
| MNB, MNB2 | 0.42 / 20 um each | MNB2 draws MPD's current back, so the loop node sees no offset |
| MBY | PMOS 1 / 0.5 um | start-up bypass |

## Failures on the way

- A filter inside the loop, or a slower loop, would have broken its start-up or stability, so the filter sits outside the loop behind a replica follower.
- The first MPR was short and narrow and came out at 0.58 GOhm instead of 5 GOhm, because it conducted more than its width ratio predicted. At L = 20 um with MPD as four units it is 8.8 GOhm at tt.
- The 4.3 uA core left no power for a separate array follower within 18 uW. The divider's resistors are now about five times longer (0.84 uA), and R1 and RA were tuned again for the level and its temperature coefficient.
- A 0.42 / 50 um sink has no model bin in the kit, so MNB is 0.42 / 20 um and MNB2 balances its current.

## Results

Runs of `signoff sim` on the schematic of rst_ref, with the drawn pixel where a bench holds one, in the working tree of this change. The pair noise comes from a probe deck with the same weighting as the noise bench (C_FD measured in the deck, 3.02 fF at tt). The noise bench itself gives vrst_pair_e 0.336 e- at tt.

| figure | tt | ss_cold | ff_hot | 0 and 70 C | seven crossings |
|---|---|---|---|---|---|
| pair noise over a frame (e-) | 0.29 | 0.27 | 0.31 | 0.27 to 0.31 | 0.28 to 0.30 |
| pair noise over 3.03 ms (e-) | 0.33 | 0.32 | 0.35 | 0.32 to 0.36 | 0.31 to 0.61 |
| sqrt(2) bound (e-) | 3.47 | 3.46 | 3.37 | 2.61 to 4.27 | 2.22 to 6.68 |
| VRST residual (mV) | 0.021 | 0.028 | 0.017 | | 0.004 to 0.081 |
| FD reset level (V) | 1.298 | 1.303 | 1.293 | 1.291 to 1.305 | 1.290 to 1.301 |
| supply sensitivity (V/V) | -0.014 | -0.021 | -0.003 | -0.021 to -0.003 | -0.029 to -0.003 |
| phase margin (deg) | 88.2 | 88.8 | 87.8 | 87.9 to 88.8 | 87.9 to 89.0 |
| start-up (ms) | 7.0 | 7.7 | 6.4 | 5.4 to 9.5 | 6.5 to 8.7 |
| power (uW) | 16.9 | 13.9 | 20.8 | | 14.7 to 18.5 |

The sqrt(2) bound counts the reference's flicker noise down to the grid's 0.1 Hz as if the two resets were independent, which they never are within one integration, so only the weighted pair figure enters the read noise. VRST steps by 71 to 110 uV when the bypass opens. The power budget of 18 uW is a typical-corner figure. The planted fault in the divider was moved to the new RA (658.7 um drawn as 568.7 um), which puts the FD at 1.23 V at tt.
