# Column: FD shift when a row is selected

## Cause

In the first cg run at tt the 2,000 e- exposure read -5.5 mV and the floating diffusion of pixel 0 rose by about 0.22 V when its row was selected. While a row is unselected, the follower source (SRC) floats and M3 pulls it down towards the FD. Selecting the row lifts SRC to its operating level, and the gate-to-source and gate-to-well capacitance of M3 carries the FD up with it. Charge on the FD is conserved, so the FD voltage during a read depends only on that charge and on SRC in the selected state. The bench had started the exposure with a reset released while the row was unselected, so the reference charge did not match the reset taken later during the read.

## Fix

Every exposure in the benches now starts from a reset taken inside a read slot with the row selected (a flush read), as it does in a sequenced frame. After that change the cg run at tt read 102 mV for 2,000 e- and 515 mV for 10,000 e- on the same devices, and C_FD came out as 3.0 fF. The sequencer's flush frame covers the same case at start-up: a pair from a pixel whose last reset was taken while unselected is wrong by up to 0.2 V at the FD.
