# Layout: unselected select devices beyond the model's range

## Cause

The first run of the core testbench stopped at once with ngspice's "could not find a valid modelname" for the unselected pixels' select device. The testbench lumps the other 254 pixels of the column into one select of their summed width, 1016 um, and the kit's bins for pfet_g5v0d10v5 end at W = 1010 um. The column level's lumped select for 252 pixels is 1008 um wide, just inside the range.

## Fix

The testbench splits the lumped select into two devices of 508 um. The run at tt then gave 49.5 uV/e-.
