v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 40 -840 0 0 {name=p3 lab=SNS}
C {devices/iopin.sym} 40 -810 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} 40 -780 0 0 {name=p5 lab=IB}
C {devices/iopin.sym} 200 -900 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} 200 -870 0 0 {name=p7 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 -300 0 0 {name=M30
L=8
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
C {devices/lab_pin.sym} 2840 -330 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2800 -300 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2840 -270 0 0 {name=l3 sig_type=std_logic lab=BSL}
C {devices/lab_pin.sym} 2840 -300 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 -40 0 0 {name=M31
L=4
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
C {devices/lab_pin.sym} 2840 -70 0 0 {name=l5 sig_type=std_logic lab=BSL}
C {devices/lab_pin.sym} 2800 -40 0 0 {name=l6 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 2840 -10 0 0 {name=l7 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 2840 -40 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 -40 0 0 {name=M32
L=4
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
C {devices/lab_pin.sym} 3040 -70 0 0 {name=l9 sig_type=std_logic lab=BSL}
C {devices/lab_pin.sym} 3000 -40 0 0 {name=l10 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 3040 -10 0 0 {name=l11 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 3040 -40 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3220 -40 0 0 {name=M33
L=4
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
C {devices/lab_pin.sym} 3240 -70 0 0 {name=l13 sig_type=std_logic lab=BSL}
C {devices/lab_pin.sym} 3200 -40 0 0 {name=l14 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 3240 -10 0 0 {name=l15 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 3240 -40 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3420 -40 0 0 {name=M34
L=4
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
C {devices/lab_pin.sym} 3440 -70 0 0 {name=l17 sig_type=std_logic lab=BSL}
C {devices/lab_pin.sym} 3400 -40 0 0 {name=l18 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 3440 -10 0 0 {name=l19 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 3440 -40 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3620 -40 0 0 {name=M35
L=4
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
C {devices/lab_pin.sym} 3640 -70 0 0 {name=l21 sig_type=std_logic lab=BSL}
C {devices/lab_pin.sym} 3600 -40 0 0 {name=l22 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3640 -10 0 0 {name=l23 sig_type=std_logic lab=BDL}
C {devices/lab_pin.sym} 3640 -40 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3020 480 0 0 {name=M36
L=8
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
C {devices/lab_pin.sym} 3040 450 0 0 {name=l25 sig_type=std_logic lab=BDL}
C {devices/lab_pin.sym} 3000 480 0 0 {name=l26 sig_type=std_logic lab=BDL}
C {devices/lab_pin.sym} 3040 510 0 0 {name=l27 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3040 480 0 0 {name=l28 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3220 480 0 0 {name=M37
L=8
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
C {devices/lab_pin.sym} 3240 450 0 0 {name=l29 sig_type=std_logic lab=BDL}
C {devices/lab_pin.sym} 3200 480 0 0 {name=l30 sig_type=std_logic lab=BDL}
C {devices/lab_pin.sym} 3240 510 0 0 {name=l31 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3240 480 0 0 {name=l32 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3420 480 0 0 {name=M38
L=8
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
C {devices/lab_pin.sym} 3440 450 0 0 {name=l33 sig_type=std_logic lab=BDL}
C {devices/lab_pin.sym} 3400 480 0 0 {name=l34 sig_type=std_logic lab=BDL}
C {devices/lab_pin.sym} 3440 510 0 0 {name=l35 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3440 480 0 0 {name=l36 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3620 480 0 0 {name=M39
L=8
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
C {devices/lab_pin.sym} 3640 450 0 0 {name=l37 sig_type=std_logic lab=BDL}
C {devices/lab_pin.sym} 3600 480 0 0 {name=l38 sig_type=std_logic lab=BDL}
C {devices/lab_pin.sym} 3640 510 0 0 {name=l39 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3640 480 0 0 {name=l40 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 480 0 0 {name=M40
L=8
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
C {devices/lab_pin.sym} 2840 450 0 0 {name=l41 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 2800 480 0 0 {name=l42 sig_type=std_logic lab=BDL}
C {devices/lab_pin.sym} 2840 510 0 0 {name=l43 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2840 480 0 0 {name=l44 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 220 0 0 {name=C0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l45 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l46 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4020 -300 0 0 {name=M41
L=8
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
C {devices/lab_pin.sym} 4040 -330 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 4000 -300 0 0 {name=l48 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 4040 -270 0 0 {name=l49 sig_type=std_logic lab=BSR}
C {devices/lab_pin.sym} 4040 -300 0 0 {name=l50 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4020 -40 0 0 {name=M42
L=4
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
C {devices/lab_pin.sym} 4040 -70 0 0 {name=l51 sig_type=std_logic lab=BSR}
C {devices/lab_pin.sym} 4000 -40 0 0 {name=l52 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 4040 -10 0 0 {name=l53 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 4040 -40 0 0 {name=l54 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4220 -40 0 0 {name=M43
L=4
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
C {devices/lab_pin.sym} 4240 -70 0 0 {name=l55 sig_type=std_logic lab=BSR}
C {devices/lab_pin.sym} 4200 -40 0 0 {name=l56 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 4240 -10 0 0 {name=l57 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 4240 -40 0 0 {name=l58 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4420 -40 0 0 {name=M44
L=4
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
C {devices/lab_pin.sym} 4440 -70 0 0 {name=l59 sig_type=std_logic lab=BSR}
C {devices/lab_pin.sym} 4400 -40 0 0 {name=l60 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 4440 -10 0 0 {name=l61 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 4440 -40 0 0 {name=l62 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4620 -40 0 0 {name=M45
L=4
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
C {devices/lab_pin.sym} 4640 -70 0 0 {name=l63 sig_type=std_logic lab=BSR}
C {devices/lab_pin.sym} 4600 -40 0 0 {name=l64 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 4640 -10 0 0 {name=l65 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 4640 -40 0 0 {name=l66 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4820 -40 0 0 {name=M46
L=4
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
C {devices/lab_pin.sym} 4840 -70 0 0 {name=l67 sig_type=std_logic lab=BSR}
C {devices/lab_pin.sym} 4800 -40 0 0 {name=l68 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4840 -10 0 0 {name=l69 sig_type=std_logic lab=BDR}
C {devices/lab_pin.sym} 4840 -40 0 0 {name=l70 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4220 480 0 0 {name=M47
L=8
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
C {devices/lab_pin.sym} 4240 450 0 0 {name=l71 sig_type=std_logic lab=BDR}
C {devices/lab_pin.sym} 4200 480 0 0 {name=l72 sig_type=std_logic lab=BDR}
C {devices/lab_pin.sym} 4240 510 0 0 {name=l73 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4240 480 0 0 {name=l74 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4420 480 0 0 {name=M48
L=8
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
C {devices/lab_pin.sym} 4440 450 0 0 {name=l75 sig_type=std_logic lab=BDR}
C {devices/lab_pin.sym} 4400 480 0 0 {name=l76 sig_type=std_logic lab=BDR}
C {devices/lab_pin.sym} 4440 510 0 0 {name=l77 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4440 480 0 0 {name=l78 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4620 480 0 0 {name=M49
L=8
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
C {devices/lab_pin.sym} 4640 450 0 0 {name=l79 sig_type=std_logic lab=BDR}
C {devices/lab_pin.sym} 4600 480 0 0 {name=l80 sig_type=std_logic lab=BDR}
C {devices/lab_pin.sym} 4640 510 0 0 {name=l81 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4640 480 0 0 {name=l82 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4820 480 0 0 {name=M50
L=8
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
C {devices/lab_pin.sym} 4840 450 0 0 {name=l83 sig_type=std_logic lab=BDR}
C {devices/lab_pin.sym} 4800 480 0 0 {name=l84 sig_type=std_logic lab=BDR}
C {devices/lab_pin.sym} 4840 510 0 0 {name=l85 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4840 480 0 0 {name=l86 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4020 480 0 0 {name=M51
L=8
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
C {devices/lab_pin.sym} 4040 450 0 0 {name=l87 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 4000 480 0 0 {name=l88 sig_type=std_logic lab=BDR}
C {devices/lab_pin.sym} 4040 510 0 0 {name=l89 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4040 480 0 0 {name=l90 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4020 220 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4020 190 0 0 {name=l91 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 4020 250 0 0 {name=l92 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5120 -300 0 0 {name=M52
L=8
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
C {devices/lab_pin.sym} 5140 -330 0 0 {name=l93 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 5100 -300 0 0 {name=l94 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 5140 -270 0 0 {name=l95 sig_type=std_logic lab=CTB}
C {devices/lab_pin.sym} 5140 -300 0 0 {name=l96 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5120 220 0 0 {name=M53
L=1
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
C {devices/lab_pin.sym} 5140 190 0 0 {name=l97 sig_type=std_logic lab=CTB}
C {devices/lab_pin.sym} 5100 220 0 0 {name=l98 sig_type=std_logic lab=CTL}
C {devices/lab_pin.sym} 5140 250 0 0 {name=l99 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 5140 220 0 0 {name=l100 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5320 220 0 0 {name=M54
L=1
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
C {devices/lab_pin.sym} 5340 190 0 0 {name=l101 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 5300 220 0 0 {name=l102 sig_type=std_logic lab=CTB}
C {devices/lab_pin.sym} 5340 250 0 0 {name=l103 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 5340 220 0 0 {name=l104 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5520 220 0 0 {name=M55
L=1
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
C {devices/lab_pin.sym} 5540 190 0 0 {name=l105 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 5500 220 0 0 {name=l106 sig_type=std_logic lab=CTB}
C {devices/lab_pin.sym} 5540 250 0 0 {name=l107 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 5540 220 0 0 {name=l108 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -300 0 0 {name=M0
L=8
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
C {devices/lab_pin.sym} 140 -330 0 0 {name=l109 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l110 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l111 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l112 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -300 0 0 {name=M1
L=8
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
C {devices/lab_pin.sym} 340 -330 0 0 {name=l113 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l114 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l115 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l116 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -40 0 0 {name=M2
L=3
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l117 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l118 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 -10 0 0 {name=l119 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l120 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -40 0 0 {name=M3
L=3
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -70 0 0 {name=l121 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l122 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 740 -10 0 0 {name=l123 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l124 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 480 0 0 {name=M4
L=20
W=50
nf=1
mult=1
ad=14.5
as=14.5
pd=100.58
ps=100.58
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 450 0 0 {name=l125 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 500 480 0 0 {name=l126 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 540 510 0 0 {name=l127 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 540 480 0 0 {name=l128 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 480 0 0 {name=M5
L=20
W=50
nf=1
mult=1
ad=14.5
as=14.5
pd=100.58
ps=100.58
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 740 450 0 0 {name=l129 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 700 480 0 0 {name=l130 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 740 510 0 0 {name=l131 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 740 480 0 0 {name=l132 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=M6
L=2
W=10
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 190 0 0 {name=l133 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 500 220 0 0 {name=l134 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 540 250 0 0 {name=l135 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 540 220 0 0 {name=l136 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 220 0 0 {name=M7
L=2
W=10
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 740 190 0 0 {name=l137 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 700 220 0 0 {name=l138 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 740 250 0 0 {name=l139 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 740 220 0 0 {name=l140 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -300 0 0 {name=M8
L=20
W=32
nf=1
mult=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd=0.0091 nrs=0.0091
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -330 0 0 {name=l141 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l142 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l143 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l144 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -300 0 0 {name=M9
L=20
W=32
nf=1
mult=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd=0.0091 nrs=0.0091
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l145 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l146 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l147 sig_type=std_logic lab=AR}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l148 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -300 0 0 {name=M10
L=4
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
C {devices/lab_pin.sym} 940 -330 0 0 {name=l149 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l150 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 940 -270 0 0 {name=l151 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l152 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -300 0 0 {name=M11
L=4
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
C {devices/lab_pin.sym} 1140 -330 0 0 {name=l153 sig_type=std_logic lab=AR}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l154 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1140 -270 0 0 {name=l155 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l156 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -40 0 0 {name=M12
L=8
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
C {devices/lab_pin.sym} 140 -70 0 0 {name=l157 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l158 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 140 -10 0 0 {name=l159 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 140 -40 0 0 {name=l160 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 480 0 0 {name=M13
L=20
W=10
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 140 450 0 0 {name=l161 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 100 480 0 0 {name=l162 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 140 510 0 0 {name=l163 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 140 480 0 0 {name=l164 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -40 0 0 {name=M14
L=8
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
C {devices/lab_pin.sym} 340 -70 0 0 {name=l165 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l166 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l167 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l168 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 480 0 0 {name=M15
L=8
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
C {devices/lab_pin.sym} 340 450 0 0 {name=l169 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 300 480 0 0 {name=l170 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 340 510 0 0 {name=l171 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 340 480 0 0 {name=l172 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -300 0 0 {name=M16
L=8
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
C {devices/lab_pin.sym} 1340 -330 0 0 {name=l173 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l174 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1340 -270 0 0 {name=l175 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1340 -300 0 0 {name=l176 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -40 0 0 {name=M17
L=1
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
C {devices/lab_pin.sym} 1340 -70 0 0 {name=l177 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1300 -40 0 0 {name=l178 sig_type=std_logic lab=CTL}
C {devices/lab_pin.sym} 1340 -10 0 0 {name=l179 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1340 -40 0 0 {name=l180 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -300 0 0 {name=M18
L=8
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
C {devices/lab_pin.sym} 1540 -330 0 0 {name=l181 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1500 -300 0 0 {name=l182 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1540 -270 0 0 {name=l183 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l184 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -40 0 0 {name=M19
L=2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -70 0 0 {name=l185 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1500 -40 0 0 {name=l186 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 1540 -10 0 0 {name=l187 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1540 -40 0 0 {name=l188 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -40 0 0 {name=M20
L=2
W=1
nf=1
mult=4
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l189 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1700 -40 0 0 {name=l190 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1740 -10 0 0 {name=l191 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1740 -40 0 0 {name=l192 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 480 0 0 {name=M21
L=20
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 450 0 0 {name=l193 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l194 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1540 510 0 0 {name=l195 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l196 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -300 0 0 {name=M22
L=8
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
C {devices/lab_pin.sym} 1940 -330 0 0 {name=l197 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1900 -300 0 0 {name=l198 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1940 -270 0 0 {name=l199 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l200 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -40 0 0 {name=M23
L=2
W=1
nf=1
mult=4
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -70 0 0 {name=l201 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1900 -40 0 0 {name=l202 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 1940 -10 0 0 {name=l203 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1940 -40 0 0 {name=l204 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -40 0 0 {name=M24
L=2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -70 0 0 {name=l205 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 2100 -40 0 0 {name=l206 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2140 -10 0 0 {name=l207 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 2140 -40 0 0 {name=l208 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 480 0 0 {name=M25
L=20
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l209 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l210 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l211 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l212 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 -300 0 0 {name=M26
L=8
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
C {devices/lab_pin.sym} 2340 -330 0 0 {name=l213 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2300 -300 0 0 {name=l214 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2340 -270 0 0 {name=l215 sig_type=std_logic lab=CTL}
C {devices/lab_pin.sym} 2340 -300 0 0 {name=l216 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 220 0 0 {name=M27
L=1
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
C {devices/lab_pin.sym} 2340 190 0 0 {name=l217 sig_type=std_logic lab=CTL}
C {devices/lab_pin.sym} 2300 220 0 0 {name=l218 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 2340 250 0 0 {name=l219 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2340 220 0 0 {name=l220 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 220 0 0 {name=M28
L=1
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
C {devices/lab_pin.sym} 2540 190 0 0 {name=l221 sig_type=std_logic lab=CTL}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l222 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 2540 250 0 0 {name=l223 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2540 220 0 0 {name=l224 sig_type=std_logic lab=GND}
T {reference diode for the bias current} 60 -370 0 0 0.2 0.2 {}
T {tail 1:1, sets gm for f_u} 260 -370 0 0 0.2 0.2 {}
T {input pair: weak inversion, area for offset, gate within the PDREP budget} 460 -110 0 0 0.2 0.2 {}
T {folding sinks 5x the reference, 10x an input device; the boosted tail (2x) stays well under a sink} 460 410 0 0 0.2 0.2 {}
T {cascodes in weak inversion, gates driven by the boost amplifiers; L 4 or 8 um gave less gain at 70 C} 460 150 0 0 0.2 0.2 {}
T {top mirror: long for offset, wide so that at 4.5x the reference the PMOS stack leaves the left cascode 0.19 V at sf, 0 C, 3.0 V} 460 -370 0 0 0.2 0.2 {}
T {cascode mirror L 4 um: at L 2 um the kit puts about 1% of the drain current into impact ionization at 1.3 V, which cut the output resistance about 15 times at ss} 860 -430 0 0 0.2 0.2 {}
T {W 16 um for the same headroom} 860 -400 0 0 0.2 0.2 {}
T {sink reference} 60 -110 0 0 0.2 0.2 {}
T {sink reference diode, 1/5 of a sink} 60 410 0 0 0.2 0.2 {}
T {slewing cascode bias} 260 -110 0 0 0.2 0.2 {}
T {narrow long diode: holds both cascode gates while the slew boost is on} 260 440 0 0 0.2 0.2 {}
T {slew boost: one tail, so the boosted tail stays under a folding sink} 1260 -370 0 0 0.2 0.2 {}
T {boost switch} 1260 -110 0 0 0.2 0.2 {}
T {sense tails, equal to the reference} 1460 -370 0 0 0.2 0.2 {}
T {low sense: 1:4 pair against a half-tail sink trips near -n kT/q ln4 (about -50 mV)} 1460 -110 0 0 0.2 0.2 {}
T {sense thresholds, half the reference} 1460 410 0 0 0.2 0.2 {}
T {high sense, mirrored pair: trips near +50 mV} 1860 -110 0 0 0.2 0.2 {}
T {boost control pull-up} 2260 -370 0 0 0.2 0.2 {}
T {either sense pulls the control low and turns the boost on} 2260 150 0 0 0.2 0.2 {}
T {boost amplifier tails, equal to the reference} 2760 -370 0 0 0.2 0.2 {}
T {boost pairs: four units on the folding node against one on GND, and a 4:1 mirror, hold each folding node} 2760 -130 0 0 0.2 0.2 {}
T {near n kT/q ln16 (about 5 kT/q), where the sink stays saturated and the cascode keeps the rest of the output} 2760 -110 0 0 0.2 0.2 {}
T {bodies on VDDA: the body effect keeps the pair 0.39 V above the cascode gate at every corner and crossing} 2760 -90 0 0 0.2 0.2 {}
T {units repeated, not multiplied, so that each draws its own mismatch} 2760 -70 0 0 0.2 0.2 {}
T {boost mirrors: long for offset, since a folding-node error reads about 0.3x at the input} 2760 410 0 0 0.2 0.2 {}
T {boost compensation: 55 fF puts each boost loop at 0.3 to 0.6 MHz with 64 deg or more} 2760 150 0 0 0.2 0.2 {}
T {(0.1 and 0.2 pF gave more margin but stalled the startup bench at ss_cold)} 2760 170 0 0 0.2 0.2 {}
T {the left boost holds FL where FR is, so the two sinks match} 3960 -370 0 0 0.2 0.2 {}
T {CTL inverted: high while the slew boost is on} 5060 -370 0 0 0.2 0.2 {}
T {while the output sits below the folding-node target the boost amplifiers rail and} 5260 120 0 0 0.2 0.2 {}
T {ngspice stalls; these switches hold the cascode gates on NC until the boost is off} 5260 140 0 0 0.2 0.2 {}
