* RESET DRAINS AND WIRE
* 65,536 reset drains of the pixel's size as one junction, and 1 fF of wire a pixel.
.subckt vrst_net VRST GND
xdrains GND VRST sky130_fd_pr__diode_pw2nd_05v5 area=7982 perim=93061
cwire VRST GND 65.5p
.ends vrst_net

* OTHER COLUMNS OF ONE ROW
* The other 255 columns of a row as one reset device and one lumped FD, on that row's RST line.
* A testbench discharges FD_ROW before a reset so that the row's reset charge is drawn from VRST.
.subckt vrst_row VRST RST_ROW FD_ROW GND
xreset_row VRST RST_ROW FD_ROW GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=107.1 nf=1 ad=31.06 as=31.06
+ pd=362.1 ps=362.1 nrd=0.0027 nrs=0.0027 sa=0 sb=0 sd=0
cfd_row FD_ROW GND 765f  ; 255 x 3 fF
.ends vrst_row

* WHOLE NET WITH ONE ROW
.subckt vrst_array VRST RST_ROW FD_ROW GND
xnet VRST GND vrst_net
xrow VRST RST_ROW FD_ROW GND vrst_row
.ends vrst_array

* BIAS LINES OF THE OTHER COLUMNS
* The other 255 columns' mirror gates and 1 fF of wire a column. One column at tt puts 524 fF on VBP
* (col_load's gates and its filter capacitor) and 1.51 pF on VBN (the second buffer's sinks).
.subckt bias_lines VBP VBN VDDA GND
cvbp VBP VDDA 134p
cvbn VBN GND 385p
.ends bias_lines
