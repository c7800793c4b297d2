v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter: the only 1.8 V stage, long to cut its leakage when hot} 40 -320 0 0 0.2 0.2 {}
T {pull-downs: wide, because at fs, 0 C, 3.6 V and 1.62 V their 1.6 V gate drive must still overpower the latch} 360 -320 0 0 0.2 0.2 {}
T {latch: narrow and long, so it is easy to flip} 680 -320 0 0 0.2 0.2 {}
T {first output stage: small, so the latch nodes stay light} 1000 -320 0 0 0.2 0.2 {}
T {line drivers: about 2 pF of control line each within the delay budget} 1320 -320 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -560 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 40 -530 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 40 -500 0 0 {name=p3 lab=OUT_B}
C {devices/iopin.sym} 200 -560 0 0 {name=p4 lab=VDDD}
C {devices/iopin.sym} 200 -530 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} 200 -500 0 0 {name=p6 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=M1
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l3 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l4 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=M2
L=0.5
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 30 0 0 {name=l5 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 140 60 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 180 90 0 0 {name=l7 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 180 60 0 0 {name=l8 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -200 0 0 {name=M3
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l9 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l11 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l12 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 60 0 0 {name=M4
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 30 0 0 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 460 60 0 0 {name=l14 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 500 90 0 0 {name=l15 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 60 0 0 {name=l16 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M5
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l18 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l19 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 60 0 0 {name=M6
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 60 0 0 {name=l22 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 820 90 0 0 {name=l23 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 60 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -200 0 0 {name=M7
L=0.5
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -230 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l26 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1140 -170 0 0 {name=l27 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 60 0 0 {name=M8
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l30 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1140 90 0 0 {name=l31 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l32 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -200 0 0 {name=M9
L=0.5
W=16
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -230 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l34 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 60 0 0 {name=M10
L=0.5
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l38 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1460 90 0 0 {name=l39 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l40 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -200 0 0 {name=M11
L=0.5
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -230 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l42 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1780 -170 0 0 {name=l43 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 60 0 0 {name=M12
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l45 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1740 60 0 0 {name=l46 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1780 90 0 0 {name=l47 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l48 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -200 0 0 {name=M13
L=0.5
W=16
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l50 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l51 sig_type=std_logic lab=OUT_B}
C {devices/lab_pin.sym} 2100 -200 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 60 0 0 {name=M14
L=0.5
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l53 sig_type=std_logic lab=OUT_B}
C {devices/lab_pin.sym} 2060 60 0 0 {name=l54 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 2100 90 0 0 {name=l55 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2100 60 0 0 {name=l56 sig_type=std_logic lab=GND}
T {supply detector: D rises to a diode below VDDA only while VDDD is absent, and the diode keeps the VDDD-gated device near cut-off when VDDD is up} 360 260 0 0 0.2 0.2 {}
T {hold-down: D pulls X low, so OUT settles low and OUT_B high without VDDD} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=M15
L=20
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 0 {name=l601 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 400 0 0 {name=l602 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 420 430 0 0 {name=l603 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l604 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 560 0 0 {name=M16
L=20
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 530 0 0 {name=l611 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 380 560 0 0 {name=l612 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 420 590 0 0 {name=l613 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 560 0 0 {name=l614 sig_type=std_logic lab=K1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 560 0 0 {name=M18
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 530 0 0 {name=l631 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 680 560 0 0 {name=l632 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 720 590 0 0 {name=l633 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 720 560 0 0 {name=l634 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 560 0 0 {name=M19
L=0.5
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l641 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 980 560 0 0 {name=l642 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l643 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l644 sig_type=std_logic lab=GND}
