# Slew boost on at rest

In the first OTA the boost's sense tails, sense pair halves and control pull-up were narrow PMOS devices (W 0.5 to 1 um) mirrored from the W 2 um reference. Narrow-width effects put 36 nA in a tail drawn for 20 nA and 24 nA in the 10 nA pull-up, while the 1:4 pair split 1:2.9. Both sense nodes sat high with PDREP at 0.2 mV, so the boost added 160 nA to the tail at the settled point and the input gm read 1.8 uS instead of 0.4 uS.

Every reference-derived PMOS now has the reference's W 2 um, L 8 um, the sense pairs are W 1 um, L 2 um units with the 1:4 ratio made by repeating the unit, and the threshold sinks are half the reference. The operating-point deck of the loop at tt then shows the control node at VDDA, 0.1 fA in the boost source and 0.40 uS of input gm.
