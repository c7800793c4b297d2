v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column load: eight units of the bias line's W=2 L=4 diode for 4 uA, long so it stays saturated up to VDDA - 0.35 V} 40 -320 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -500 0 0 {name=p1 lab=COL}
C {devices/iopin.sym} 40 -470 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} 40 -440 0 0 {name=p3 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M1
L=4
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.14 nrs=0.14
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=M2
L=4
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.14 nrs=0.14
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M3
L=4
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.14 nrs=0.14
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l11 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M4
L=4
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.14 nrs=0.14
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l15 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M5
L=4
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.14 nrs=0.14
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l19 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M6
L=4
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.14 nrs=0.14
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l23 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=M7
L=4
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.14 nrs=0.14
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l27 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=M8
L=4
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.14 nrs=0.14
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l31 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l32 sig_type=std_logic lab=VDDA}
