# Column: floating-diffusion capacitance

## Cause

The pixel's own devices (the CG drain, the reset source and the follower gate) give the FD about 0.7 fF. In the first cg runs at tt the reset pedestal was 0.2 to 0.4 V, and 10,000 e- would have needed about 1.1 V of FD swing, more than the 1.0 V that the swing budget allows. The follower gate adds little, because its well and source follow the FD and only the overlap to its grounded drain counts in full.

## Fix

The column level puts 2.3 fF of FD metal on each FD port (`cfd_metal0` to `cfd_metal3` in the column subcircuit), which brings C_FD to 3.0 fF at tt. The cg run then gave 51.7 uV/e-, a pedestal of 0.18 V and 0.53 V of FD swing for 10,000 e-. The metal must be drawn in the pixel (a plate or fingers on the FD net) and then extracted, at which point the estimate is deleted. Its size sets the conversion gain, so the pixel layout has to hold it within about 10%.
