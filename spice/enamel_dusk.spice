* ENAMEL-DUSK
.subckt enamel_dusk PD0 PD1 PD2 PD3 PDREP VCONT VRST
+ RST_IN0 RST_IN1 RST_IN2 RST_IN3 SEL_B_IN0 SEL_B_IN1 SEL_B_IN2 SEL_B_IN3 SHS_IN SHR_IN XFER_IN FILT_IN
+ RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B
+ FD0 FD1 FD2 FD3 OUTS OUTR VDDD VDDA GND

* PHOTODIODE BIAS LOOP
* The gate-line filter's bypass is closed while FILT is low, and whenever VDDD is absent.
xloop PDREP VLOOP VCONT FILT_B VBP VBN VDDA GND loop
xfilt FILT_IN FILT FILT_B VDDD VDDA GND ls_safe

* RESET REFERENCE
xreference VRST FILT_B VDDA GND rst_ref

* LEVEL SHIFTERS
xcontrols RST_IN0 RST_IN1 RST_IN2 RST_IN3 SEL_B_IN0 SEL_B_IN1 SEL_B_IN2 SEL_B_IN3 SHS_IN SHR_IN XFER_IN
+ RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B VDDD VDDA GND controls

* COLUMN
* The column sits at the far end of the gate line, so VCONT reaches it through the line's resistance.
xcolumn PD0 PD1 PD2 PD3 FD0 FD1 FD2 FD3 VCONT_FAR RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3
+ SHS SHS_B SHR SHR_B XFER XFER_B VRST OUTS OUTR VBP VBN VDDA GND column

* ARRAY LINES
xgate_line VCONT VCONT_FAR GND gate_line
xbias_lines VBP VBN VDDA GND bias_lines
xline_loads RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B GND control_loads
.ends enamel_dusk
