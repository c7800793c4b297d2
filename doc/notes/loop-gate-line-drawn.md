# Gate line after the pixel was drawn

## Cause

The gate line was 65,536 times the CG's gate capacitance plus 1 fF of wire, 419 pF at tt. The drawn pixel carries 3.7 fF of wiring on VCONT (1.7 fF to GND and 1.1 fF to RST among it), so its extracted gate current at 1 kHz gives 9.06 fF a pixel and the line 594 pF at tt, 607 pF at ss_cold and 582 pF at ff_hot. loop_ac on the extracted pixel then gave a unity-gain frequency of 72.3 Hz at ss_cold and 81.2 Hz at tt, under the 80 to 140 Hz budget.

## Fix

loop_ac and the noise bench now take the line as 65,536 times the extracted pixel's VCONT capacitance, with no separate wire term, and the gate_line subcircuit's default is 594 pF. The OTA reference stack went from thirteen to ten core units, which raises the OTA's currents by 1.3. Over the three corners and seven crossings (build/me/xloop4, extracted pixel) the unity gain is 92.2 to 120.4 Hz, the phase margin at least 81.7 degrees, settle_ms at most 14.8 ms and bias_start_ms at most 0.86 ms.
