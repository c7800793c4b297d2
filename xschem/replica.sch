v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=PDREP}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=VCONT}
C {devices/iopin.sym} 40 -840 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} 40 -810 0 0 {name=p4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -300 0 0 {name=M1
L=8
W=0.47
nf=1
mult=1
ad=0.1363
as=0.1363
pd=1.52
ps=1.52
nrd=0.617 nrs=0.617
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l1 sig_type=std_logic lab=VCONT}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l2 sig_type=std_logic lab=VCONT}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l3 sig_type=std_logic lab=PDREP}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l4 sig_type=std_logic lab=GND}
T {replica common gate: pixel length, width 5/4.47 of the pixel's so 5 pA sits at the log centre of 1 to 20 pA; drain on its gate keeps it saturated (VCONT >= 0.2 V > 4 kT/q) near the FD's DIBL range} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 720 -300 0 0 {name=D1
model=model__parasitic__diode_pd2nw
area=11.52
perim=19.2
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l5 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l6 sig_type=std_logic lab=PDREP}
T {replica photodiode: twice the pixel n-well area and perimeter} 680 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -300 0 0 {name=M2
L=4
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
C {devices/lab_pin.sym} 1140 -330 0 0 {name=l7 sig_type=std_logic lab=PDREP}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l8 sig_type=std_logic lab=PDREP}
C {devices/lab_pin.sym} 1140 -270 0 0 {name=l9 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l10 sig_type=std_logic lab=GND}
T {start-up clamp: drains a positive PDREP kicked up by the supply ramp through the OTA input; off at 0 V, where its drain and source are equal} 1040 -420 0 0 0.2 0.2 {}
