v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column load: eight units of the bias core's W=8 L=2 diode for 4 uA, near weak inversion so V_DSAT stays under 0.12 V at the FD's reset level} 40 -320 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -500 0 0 {name=p1 lab=COL}
C {devices/iopin.sym} 40 -470 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} 40 -440 0 0 {name=p3 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M1
L=2
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=M2
L=2
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M3
L=2
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l11 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M4
L=2
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l15 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M5
L=2
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l19 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M6
L=2
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l23 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=M7
L=2
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l27 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=M8
L=2
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l31 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CF model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l34 sig_type=std_logic lab=VDDA}
T {VBP filter at the column: 0.3 pF to VDDA, with every column's, puts the bias diode's pole near 20 kHz} 940 -320 0 0 0.2 0.2 {}
