* pixel photodiode: the kit's n-well/p-substrate junction of the drawn pixel n-well (2.4 um x 2.4 um)
.subckt photodiode PD GND
xjunction GND PD sky130_fd_pr__model__parasitic__diode_pd2nw area=5.76 perim=9.6
.ends photodiode
