# rst_ref: a reset level that does not follow VDDA

## Cause

The first rst_ref was a poly divider with an NMOS diode in series, driving a seven-unit NMOS follower into a poly sink, so VRST followed (VDDA - V_GS) times the divider ratio. The design review of the first circuit (finding T2) found the FD after reset at 1.13 V (fs, 0 C, 3.0 V) to 1.63 V (sf, 70 C, 3.6 V), against 1.30 V. The two samples of a pair come from different resets, so a 100 mV VDDA step between them read a dark pixel 56 mV high at tt.

## Design

VRST now comes from a bandgap loop that has no path from VDDA other than through the followers' drains.

- The follower is kept: seven 10/1 NMOS units at about 0.6 uA each drive VRST, and their gm alone recovers a row's reset charge. The loop around them is several hundred times slower than the followers, so it does not act on a reset.
- The followers' only load is the bandgap core, hung from VRST: RA from VRST to B, RB from B to GND, and two branches of R1 from B into Q1 (one PNP unit) and, through R3, into Q2 (24 units). With A and C held equal, R3 carries dVBE/R3 (about 1.3 uA a branch), and RA/RB scale the core's level up to VRST. The core draws about 4.3 uA at tt.
- A symmetrical OTA compares A and C and drives G, the follower gate, which carries 14.6 pF of MIM. Its tail current is mirrored from a sense unit, a tenth of one follower unit, so the amplifier is biased by VRST's own current and rst_ref needs no bias line. Its ports stay VRST, VDDA and GND.
- A start-up pulls the OTA's PMOS mirror on until VRST stands about 0.6 V above A.

The level is set for the drawn pixel, whose reset pedestal is about 0.195 V at tt, 33 mV more than the schematic pixel with its FD metal estimate gave. VRST is 1.495 V at tt and between 1.490 and 1.497 V at every corner, crossing and temperature end below, and the FD lands between 1.289 and 1.304 V. Most of the FD's spread is the pedestal's own (188 to 208 mV). Why the amplifier and the start-up look as they do is in the notes on the error amplifier's offset and on the start-up.

## Results

From the schematic of rst_ref with the drawn pixel, col_load and dds extracted and the other leaves on their schematics, in `signoff sim` runs of a scratch copy of the models configuration. The FD level and the sensitivities come from the reset_supply testbench, the phase margin and unity-gain frequency from rst_ref_ac, and the start time (the last time VRST comes within 1 mV of its operating point, worst of the 10 us, 0.5 ms and 5 ms ramps) from rst_ref_startup. Sensitivities include the pedestal. The static one compares resets from the operating points at VDDA and VDDA + 0.1 V, and the step one compares a reset 20 us after a 100 mV step with a 1 us edge against the same reset without the step.

| corner | FD after reset (V) | static (V/V) | 20 us after step (V/V) | VRST (V) | pedestal (mV) | phase margin (deg) | f_u (Hz) | start (ms) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.298 | -0.014 | -0.009 | 1.495 | 197 | 89.6 | 397 | 6.1 |
| tt, 0 C | 1.297 | -0.009 | -0.003 | 1.495 | 198 | 89.6 | 402 | 5.8 |
| tt, 70 C | 1.298 | -0.007 | -0.013 | 1.494 | 196 | 89.6 | 389 | 6.4 |
| ss_cold (0 C) | 1.302 | -0.020 | -0.021 | 1.493 | 192 | 89.9 | 252 | 6.4 |
| ss_cold at 70 C | 1.304 | -0.019 | -0.018 | 1.494 | 190 | 89.8 | 256 | 7.8 |
| ff_hot (70 C) | 1.294 | -0.002 | -0.002 | 1.493 | 199 | 89.4 | 623 | 5.7 |
| ff_hot at 0 C | 1.292 | -0.005 | -0.005 | 1.493 | 201 | 89.4 | 659 | 4.9 |
| ff_hot_low | 1.300 | -0.011 | -0.013 | 1.492 | 192 | 89.6 | 439 | 7.7 |
| fs_cold_high | 1.289 | -0.004 | -0.004 | 1.497 | 208 | 89.5 | 288 | 6.2 |
| fs_cold_low | 1.298 | -0.027 | -0.029 | 1.495 | 197 | 90.0 | 269 | 6.9 |
| sf_cold_low | 1.302 | -0.016 | -0.014 | 1.490 | 188 | 89.8 | 545 | 5.8 |
| sf_hot_high | 1.300 | -0.007 | -0.006 | 1.492 | 193 | 89.5 | 531 | 7.3 |
| ff_hot_res_high | 1.295 | -0.003 | -0.002 | 1.495 | 199 | 89.6 | 379 | 6.9 |
| ss_cold_res_low | 1.301 | -0.024 | -0.025 | 1.491 | 191 | 89.8 | 417 | 5.9 |

VRST itself moves by +2.4 to +5.1 mV per volt of VDDA statically and by +3.4 to +4.1 mV per volt 20 us after the step, which is the followers' drain effect that the slow loop has not yet removed. The sensitivities in the table are therefore almost all the pedestal's own. Every loop gain crossing is a single-pole one, with 45 to 49 dB of gain margin and the phase at -180 degrees only above 40 kHz.

The cg testbench on the same configuration gives a VRST residual of 0.045 mV at tt, 0.047 mV at ss_cold and 0.041 mV at ff_hot, and 0.028 to 0.078 mV (ff_hot_res_high) at the seven crossings, against 0.2 mV. rst_ref draws 14.3 uW at tt (14.26 uW in reset_supply, 14.37 uW in cg), against 18 uW, and 18.8 uW at ff_hot.

## Noise

The two samples of a pair take VRST at resets one frame (80 us) apart, so VRST's noise enters a pair weighted by 2(1 - cos 2 pi f T). Above the loop's f_u that noise is the amplifier's output current noise integrated on G. In a scratch .noise deck of the cell at tt with the first sizing, 7.3 pF on G gave 146 uV and 14.6 pF gave 78 uV, so G carries 14.6 pF. rst_ref_ac now prints 69 uV at tt, 49 uV at ss_cold and 99 uV at ff_hot, and 52 to 89 uV at the crossings, which is 1.3 e-, 0.9 e- and 1.9 e- at the FD's 52.7 uV/e-. The noise testbench now counts this term as vrst_e (note noise-method).

## Mismatch

A 30-sample mismatch run of rst_ref_ac at tt gives a VRST sigma of 18.2 mV (1.464 V to 1.539 V). Most of it is the amplifier's input offset (sigma 1.6 mV at A and C), which reaches VRST about 11 times over. The first sizing (Q2 of eight units, 10/10 input pair, 5/20 mirrors) gave 45 mV, and the 24-unit Q2 and larger amplifier devices brought it to 18 mV. No limit covers the FD level under mismatch, and 18 mV sigma puts the edges of the +/-50 mV window about 2.6 sigma from the nominal FD level. A trim of RA would be the next step.
