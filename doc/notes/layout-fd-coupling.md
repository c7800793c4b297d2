# Layout: FD coupling to the select and reset lines

## Cause

In the first drawing of the pixel the FD plate (met2) ended 0.32 um below the select line (SEL_B, met2). Magic put 0.51 fF between FD and SEL_B and 3.16 fF of wiring on FD in all. By charge sharing, a 3.3 V edge on SEL_B would move the FD by about 0.5 V (0.51 fF of 3.2 fF). The reset line also ran next to the FD contact, because VCONT lay between it and the diffusion strip, and Magic put 0.10 fF between FD and RST, which adds to the reset pedestal.

## Fix

A met2 ground guard now runs between the FD plate and the select line, tied down to the met1 ground plate. With the guard alone, FD to SEL_B fell to 0.11 fF, and the cg testbench at tt, on a scratch copy of the models configuration with that pixel extracted and the FD metal estimates removed (run cg_x1), gave C_FD = 3.22 fF and the FD at 1.302 V after reset, against 1.376 V on the schematic. The reset and VCONT lines then changed places so that VCONT lies next to the strip, and the FD plate was narrowed to bring C_FD back to 3 fF. Magic now puts 0.10 fF between FD and SEL_B, 0.04 fF between FD and RST and 2.81 fF of wiring on FD. The same testbench on the final leaves (run cg_models_tt) gave C_FD = 3.04 fF and the FD at 1.343 V after reset.

VCONT now couples 1.14 fF to RST in each pixel. By the same charge-sharing estimate a row's reset edge kicks the gate line by about 1.6 mV (256 x 1.14 fF against 594 pF), which no testbench has run yet. A VCONT line on met2 was also tried. It cut the VCONT to RST coupling to 0.51 fF but raised FD to VCONT to 0.57 fF, which would carry the gate line's noise onto the FD directly, so the line stayed on met1.
