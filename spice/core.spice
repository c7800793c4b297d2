* DRAWN CORE
* Two pixels mirrored about their shared select well, the column load and the sampling slice.
.subckt core PD0 PD1 FD0 FD1 VCONT RST0 RST1 SEL_B0 SEL_B1 VRST COL VBP SHS SHS_B SHR SHR_B CS1 CR1
+ VDDA GND
xpixel0 PD0 FD0 VCONT RST0 SEL_B0 VRST COL VDDA GND pixel
xpixel1 PD1 FD1 VCONT RST1 SEL_B1 VRST COL VDDA GND pixel
xload COL VBP VDDA col_load
xdds COL SHS SHS_B SHR SHR_B CS1 CR1 VDDA GND dds
.ends core
