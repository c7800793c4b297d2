.subckt column PD0 PD1 PD2 PD3 FD0 FD1 FD2 FD3 VCONT RST0 RST1 RST2 RST3
+ SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B VRST OUTS OUTR VBP VBN VDDA GND

* PIXELS
xpixel0 PD0 FD0 VCONT RST0 SEL_B0 VRST COL VDDA GND pixel
xpixel1 PD1 FD1 VCONT RST1 SEL_B1 VRST COL VDDA GND pixel
xpixel2 PD2 FD2 VCONT RST2 SEL_B2 VRST COL VDDA GND pixel
xpixel3 PD3 FD3 VCONT RST3 SEL_B3 VRST COL VDDA GND pixel

* SAMPLING CHAIN
xload COL VBP VDDA col_load
xdds COL SHS SHS_B SHR SHR_B CS1 CR1 VDDA GND dds
xbuf CS1 CR1 XFER XFER_B OUTS OUTR VBN VDDA GND buf2

* UNSELECTED PIXELS ON COL
* The other 252 pixels as one select and one follower device of their summed size. Their FDs are held
* near VRST, the highest a dark FD reaches, so their follower sources ride highest against a low COL
* and the select drain junctions come closest to forward bias when a bright pixel is read. The 1 GOhm
* only sets that level at the operating point; its 0.8 ms time constant keeps the FDs floating during a read.
xunsel_select SRC_UNSEL VDDA COL COL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1008 nf=1 ad=292.3 as=292.3
+ pd=2162 ps=2162 nrd=0.0003 nrs=0.0003 sa=0 sb=0 sd=0
xunsel_follower GND FD_UNSEL SRC_UNSEL SRC_UNSEL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=105.84 nf=1 ad=30.69 as=30.69
+ pd=357.8 ps=357.8 nrd=0.0027 nrs=0.0027 sa=0 sb=0 sd=0
xunsel_select_wells GND COL sky130_fd_pr__model__parasitic__diode_pd2nw area=2701 perim=2334  ; 126 shared wells, 4.66 um x 4.6 um as drawn
xunsel_follower_wells GND SRC_UNSEL sky130_fd_pr__model__parasitic__diode_pd2nw area=626 perim=1704  ; 252 wells, 2.3 um x 1.08 um as drawn
cunsel_fd FD_UNSEL GND 756f  ; 252 x 3 fF
runsel_fd VRST FD_UNSEL 1G

* WIRE ESTIMATES
ccol_wire COL GND 400f  ; the column line over 256 drawn pixels, 1.57 fF each
ccs1_wire CS1 GND 10f
ccr1_wire CR1 GND 10f

.ends column

