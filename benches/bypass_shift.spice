* BYPASS SHIFTER
* The sequencer's FILT through the bypass level shifter. OUT_B is BYPASS, high (closed) while FILT is
* low and whenever VDDD is absent. cline is the BYPASS line to the loop's switch.
.subckt bypass_shift FILT BYPASS VDDD VDDA GND
xshift FILT filt_out BYPASS VDDD VDDA GND ls_safe
cline BYPASS GND 50f
.ends bypass_shift
