* LEVEL SHIFTERS
.subckt controls RST_IN0 RST_IN1 RST_IN2 RST_IN3 SEL_B_IN0 SEL_B_IN1 SEL_B_IN2 SEL_B_IN3
+ SHS_IN SHR_IN XFER_IN
+ RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B
+ VDDD VDDA GND

* row lines, complements unused
xrst0 RST_IN0 RST0 rst_b0 VDDD VDDA GND ls
xrst1 RST_IN1 RST1 rst_b1 VDDD VDDA GND ls
xrst2 RST_IN2 RST2 rst_b2 VDDD VDDA GND ls
xrst3 RST_IN3 RST3 rst_b3 VDDD VDDA GND ls
xsel0 SEL_B_IN0 SEL_B0 sel0 VDDD VDDA GND ls
xsel1 SEL_B_IN1 SEL_B1 sel1 VDDD VDDA GND ls
xsel2 SEL_B_IN2 SEL_B2 sel2 VDDD VDDA GND ls
xsel3 SEL_B_IN3 SEL_B3 sel3 VDDD VDDA GND ls

* column lines with complements
xshs SHS_IN SHS SHS_B VDDD VDDA GND ls
xshr SHR_IN SHR SHR_B VDDD VDDA GND ls
xxfer XFER_IN XFER XFER_B VDDD VDDA GND ls
.ends

* ESTIMATED LINE LOADS
* Gates of 256 columns and the wire of each line, removed once the lines are drawn. A select line
* carries about 11 fF a column (the W 4 um select gate and 2.3 fF of drawn wire).
.subckt control_loads RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3
+ SHS SHS_B SHR SHR_B XFER XFER_B GND
crst0 RST0 GND 1.5p
crst1 RST1 GND 1.5p
crst2 RST2 GND 1.5p
crst3 RST3 GND 1.5p
csel0 SEL_B0 GND 3p
csel1 SEL_B1 GND 3p
csel2 SEL_B2 GND 3p
csel3 SEL_B3 GND 3p
cshs SHS GND 2p
cshs_b SHS_B GND 2p
cshr SHR GND 2p
cshr_b SHR_B GND 2p
cxfer XFER GND 2p
cxfer_b XFER_B GND 2p
.ends
