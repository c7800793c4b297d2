# rst_ref: VRST level across corners

## Cause

With the level-shift diode inside the divider, VRST follows (VDDA - V_GS) times the divider ratio rather than VDDA alone. The first ratio gave 1.40 V at tt and only 1.19 V at ss_cold, where the diode's larger V_GS takes a bigger share of a 3.0 V supply. At ss_cold that would land the FD near 1.03 V after reset and push the bottom of the 1.0 V swing below the CG's saturation.

## Fix

The ratio was raised (RT 611 um, RB 1759 um of 0.35 um res_high_po) so that VRST is 1.31 V at ss_cold, which is the plan's FD level there. The price is a higher VRST at the other corners: 1.54 V at tt (0.47 VDDA) and 1.79 V at ff_hot. COL at reset stays 0.34 V below VDDA - 0.35 V at tt, 0.17 V below at ss_cold and 39 mV below at sf, 0 °C and 3.0 V, and the reset device keeps about 0.8 V of overdrive at tt. A level that tracks 0.44 VDDA exactly needs a feedback amplifier, which is left for a later revision.
