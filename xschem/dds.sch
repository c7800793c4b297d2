v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signal and reset switches: transmission gates near minimum, so charge injection is small against C_S1 and C_R1} 40 -380 0 0 0.2 0.2 {}
T {dummies: half width on the complementary phase, cancelling the channel charge at the capacitor side} 40 -340 0 0 0.2 0.2 {}
T {C_S1, C_R1: 0.5 pF each for kT/C about 2.7 e- a pair, as four 7.9 um units each for a common-centroid array} 100 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -560 0 0 {name=p1 lab=COL}
C {devices/iopin.sym} 40 -530 0 0 {name=p2 lab=SHS}
C {devices/iopin.sym} 40 -500 0 0 {name=p3 lab=SHS_B}
C {devices/iopin.sym} 40 -470 0 0 {name=p4 lab=SHR}
C {devices/iopin.sym} 40 -440 0 0 {name=p5 lab=SHR_B}
C {devices/iopin.sym} 200 -560 0 0 {name=p6 lab=CS1}
C {devices/iopin.sym} 200 -530 0 0 {name=p7 lab=CR1}
C {devices/iopin.sym} 200 -500 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} 200 -470 0 0 {name=p9 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -250 0 0 {name=MNS
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.34 nrs=0.34
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l1 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l2 sig_type=std_logic lab=SHS}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l3 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l4 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -250 0 0 {name=MPS
L=0.5
W=1.68
nf=1
mult=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
nrd=0.17 nrs=0.17
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l5 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 240 -250 0 0 {name=l6 sig_type=std_logic lab=SHS_B}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l7 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -250 0 0 {name=MDNS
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
C {devices/lab_pin.sym} 440 -280 0 0 {name=l9 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 400 -250 0 0 {name=l10 sig_type=std_logic lab=SHS_B}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l11 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l12 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -250 0 0 {name=MDPS
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.34 nrs=0.34
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l13 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 560 -250 0 0 {name=l14 sig_type=std_logic lab=SHS}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l15 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -250 0 0 {name=MNR
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.34 nrs=0.34
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l17 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l18 sig_type=std_logic lab=SHR}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l19 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l20 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -250 0 0 {name=MPR
L=0.5
W=1.68
nf=1
mult=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
nrd=0.17 nrs=0.17
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l21 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 940 -250 0 0 {name=l22 sig_type=std_logic lab=SHR_B}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l23 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -250 0 0 {name=MDNR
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
C {devices/lab_pin.sym} 1140 -280 0 0 {name=l25 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l26 sig_type=std_logic lab=SHR_B}
C {devices/lab_pin.sym} 1140 -220 0 0 {name=l27 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l28 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -250 0 0 {name=MDPR
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.34 nrs=0.34
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -280 0 0 {name=l29 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 1260 -250 0 0 {name=l30 sig_type=std_logic lab=SHR}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l31 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 1300 -250 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -30 0 0 {name=CS1A model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l37 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 100 0 0 0 {name=l38 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -30 0 0 {name=CS1B model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l39 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 260 0 0 0 {name=l40 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -30 0 0 {name=CS1C model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l41 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l42 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -30 0 0 {name=CS1D model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l43 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l44 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -30 0 0 {name=CR1A model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l45 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 740 0 0 0 {name=l46 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -30 0 0 {name=CR1B model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l47 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 900 0 0 0 {name=l48 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -30 0 0 {name=CR1C model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l49 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l50 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -30 0 0 {name=CR1D model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l51 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l52 sig_type=std_logic lab=GND}
