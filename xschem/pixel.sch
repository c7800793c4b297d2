v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common gate: long and narrow, so VCONT stays above the OTA floor at sf and 70 C and its mismatch is small} 40 -320 0 0 0.2 0.2 {}
T {reset: minimum 5 V device for a small FD junction and little feedthrough} 360 -320 0 0 0.2 0.2 {}
T {follower: own n-well on its source, short and narrow for a small C_FD} 680 -320 0 0 0.2 0.2 {}
T {select: well on COL, so an unselected pixel cannot forward-bias into COL; wide so its drop stays flat down to a bright COL at ss_cold} 680 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -500 0 0 {name=p1 lab=PD}
C {devices/iopin.sym} 40 -470 0 0 {name=p2 lab=FD}
C {devices/iopin.sym} 40 -440 0 0 {name=p3 lab=VCONT}
C {devices/iopin.sym} 40 -410 0 0 {name=p4 lab=RST}
C {devices/iopin.sym} 40 -380 0 0 {name=p5 lab=SEL_B}
C {devices/iopin.sym} 200 -500 0 0 {name=p6 lab=VRST}
C {devices/iopin.sym} 200 -470 0 0 {name=p7 lab=COL}
C {devices/iopin.sym} 200 -440 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} 200 -410 0 0 {name=p9 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -200 0 0 {name=M1
L=8
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l1 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=VCONT}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l3 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l4 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -200 0 0 {name=M2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l5 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l6 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l7 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l9 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l10 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l11 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l12 sig_type=std_logic lab=SRC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -0 0 0 {name=M4
L=0.5
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=SEL_B}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=COL}
