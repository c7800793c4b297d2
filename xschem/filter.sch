v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=VLOOP}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=VCONT}
C {devices/iopin.sym} 40 -840 0 0 {name=p3 lab=BYPASS}
C {devices/iopin.sym} 200 -900 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} 200 -870 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} 200 -840 0 0 {name=p6 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -600 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l1 sig_type=std_logic lab=VLOOP}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l2 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 280 -600 0 0 {name=CC2 model=cap_mim_m3_2 W=30 L=30 MF=50 spiceprefix=X}
C {devices/lab_pin.sym} 280 -630 0 0 {name=l3 sig_type=std_logic lab=VLOOP}
C {devices/lab_pin.sym} 280 -570 0 0 {name=l4 sig_type=std_logic lab=GND}
T {C_C, 182 pF: f_u near 300 Hz and 64 deg or more with any gate line; m3_1 and m3_2 stacked halve its area} 40 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -600 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l5 sig_type=std_logic lab=VCONT}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l6 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_2.sym} 680 -600 0 0 {name=CF2 model=cap_mim_m3_2 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -630 0 0 {name=l7 sig_type=std_logic lab=VCONT}
C {devices/lab_pin.sym} 680 -570 0 0 {name=l8 sig_type=std_logic lab=GND}
T {C_F, 18 pF: one column of the line (2.3 pF) still filtered at 15 to 21 Hz} 440 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -300 0 0 {name=MPT1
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
C {devices/lab_pin.sym} 140 -330 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l11 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -200 0 0 {name=MPT2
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
C {devices/lab_pin.sym} 140 -230 0 0 {name=l13 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 140 -170 0 0 {name=l15 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -300 0 0 {name=MPR1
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
C {devices/lab_pin.sym} 340 -330 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l18 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l19 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -200 0 0 {name=MPR2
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
C {devices/lab_pin.sym} 340 -230 0 0 {name=l21 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l22 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l23 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {twin current, about 5 nA: two long narrow units from IB, and an equal stack for its return} 40 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -100 0 0 {name=MND
L=20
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
C {devices/lab_pin.sym} 340 -130 0 0 {name=l25 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l26 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 340 -70 0 0 {name=l27 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l28 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -100 0 0 {name=MNS
L=20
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
C {devices/lab_pin.sym} 540 -130 0 0 {name=l29 sig_type=std_logic lab=VLOOP}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l30 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l31 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l32 sig_type=std_logic lab=GND}
T {return sink: long so that its drain at VLOOP (0.21 V) matches the diode} 280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -300 0 0 {name=MTW
L=20
W=0.42
nf=1
mult=8
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l33 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l34 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l35 sig_type=std_logic lab=VLOOP}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l36 sig_type=std_logic lab=GND}
T {twin: eight filter units in parallel, source on VLOOP} 640 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -300 0 0 {name=MRF1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -330 0 0 {name=l37 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l38 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 940 -270 0 0 {name=l39 sig_type=std_logic lab=VLOOP}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l40 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -300 0 0 {name=MRF2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l41 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l42 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l43 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l44 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -300 0 0 {name=MRF3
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -330 0 0 {name=l45 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l46 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1260 -270 0 0 {name=l47 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l48 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -300 0 0 {name=MRF4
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l49 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l50 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l51 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l52 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 -300 0 0 {name=MRF5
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -330 0 0 {name=l53 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l54 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1580 -270 0 0 {name=l55 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l56 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 -300 0 0 {name=MRF6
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -330 0 0 {name=l57 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 1700 -300 0 0 {name=l58 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1740 -270 0 0 {name=l59 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l60 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -300 0 0 {name=MRF7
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l61 sig_type=std_logic lab=R7}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l62 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l63 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 1900 -300 0 0 {name=l64 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 -300 0 0 {name=MRF8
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -330 0 0 {name=l65 sig_type=std_logic lab=VCONT}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l66 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 2060 -270 0 0 {name=l67 sig_type=std_logic lab=R7}
C {devices/lab_pin.sym} 2060 -300 0 0 {name=l68 sig_type=std_logic lab=GND}
T {R_F: eight units in series at the twin's gate, about 64 U_T/I_twin, 400 to 520 MOhm over corners} 880 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -100 0 0 {name=MSW
L=0.5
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
C {devices/lab_pin.sym} 940 -130 0 0 {name=l69 sig_type=std_logic lab=VCONT}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l70 sig_type=std_logic lab=BYPASS}
C {devices/lab_pin.sym} 940 -70 0 0 {name=l71 sig_type=std_logic lab=VLOOP}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l72 sig_type=std_logic lab=GND}
T {bypass: minimum device, its charge lands on C_F and the line} 840 -20 0 0 0.2 0.2 {}
