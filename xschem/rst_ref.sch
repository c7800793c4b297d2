v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider: about 1 uA through RT, the level-shift diode and RB, so no bias line reaches VRST; ratio set for 1.31 V at ss_cold, where the diode takes a larger share of VDDA} 40 -420 0 0 0.2 0.2 {}
T {level shift: two follower units as a diode in the divider, at the follower's current density, so VRST lands on DIV} 40 -390 0 0 0.2 0.2 {}
T {follower: seven units at 3.5 uA, whose 1/gm against the array's 80 pF recovers a row's reset charge in well under 4 us} 40 -360 0 0 0.2 0.2 {}
T {sink: poly resistor rather than a mirror, so a bias-line bounce from the columns cannot move VRST} 40 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=VRST}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=VDDA}
C {devices/iopin.sym} 40 -540 0 0 {name=p3 lab=GND}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=RT
W=0.35
L=611
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l3 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -200 0 0 {name=MD1
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.07 nrs=0.07
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l4 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l6 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -200 0 0 {name=MD2
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.07 nrs=0.07
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l8 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l10 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l11 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 100 -60 0 0 {name=RB
W=0.35
L=1759
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l12 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l13 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l14 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -200 0 0 {name=MF1
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.07 nrs=0.07
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l16 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l17 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l18 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -200 0 0 {name=MF2
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.07 nrs=0.07
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -230 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l20 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 840 -170 0 0 {name=l21 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l22 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -200 0 0 {name=MF3
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.07 nrs=0.07
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l24 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l25 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l26 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -200 0 0 {name=MF4
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.07 nrs=0.07
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -230 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l28 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1160 -170 0 0 {name=l29 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l30 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -200 0 0 {name=MF5
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.07 nrs=0.07
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l32 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l33 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l34 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -200 0 0 {name=MF6
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.07 nrs=0.07
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -230 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l36 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1480 -170 0 0 {name=l37 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l38 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -200 0 0 {name=MF7
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.07 nrs=0.07
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -230 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l40 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1640 -170 0 0 {name=l41 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1640 -200 0 0 {name=l42 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1800 -60 0 0 {name=RS
W=0.35
L=446
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -90 0 0 {name=l43 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l44 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l45 sig_type=std_logic lab=GND}
