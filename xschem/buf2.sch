v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=CS1}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=CR1}
C {devices/iopin.sym} 40 -540 0 0 {name=p3 lab=XFER}
C {devices/iopin.sym} 40 -510 0 0 {name=p4 lab=XFER_B}
C {devices/iopin.sym} 40 -480 0 0 {name=p5 lab=OUTS}
C {devices/iopin.sym} 200 -600 0 0 {name=p6 lab=OUTR}
C {devices/iopin.sym} 200 -570 0 0 {name=p7 lab=VBN}
C {devices/iopin.sym} 200 -540 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} 200 -510 0 0 {name=p9 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -200 0 0 {name=MFS
L=15
W=20
nf=1
mult=1
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd=0.01 nrs=0.01
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l3 sig_type=std_logic lab=FS}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l4 sig_type=std_logic lab=FS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -200 0 0 {name=MNS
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
C {devices/lab_pin.sym} 280 -230 0 0 {name=l5 sig_type=std_logic lab=FS}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l6 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l7 sig_type=std_logic lab=OUTS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l8 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -200 0 0 {name=MPS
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
C {devices/lab_pin.sym} 440 -230 0 0 {name=l9 sig_type=std_logic lab=FS}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l10 sig_type=std_logic lab=XFER_B}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l11 sig_type=std_logic lab=OUTS}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -200 0 0 {name=MDNS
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
C {devices/lab_pin.sym} 600 -230 0 0 {name=l13 sig_type=std_logic lab=OUTS}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l14 sig_type=std_logic lab=XFER_B}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l15 sig_type=std_logic lab=OUTS}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l16 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -200 0 0 {name=MDPS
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
C {devices/lab_pin.sym} 760 -230 0 0 {name=l17 sig_type=std_logic lab=OUTS}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l18 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 760 -170 0 0 {name=l19 sig_type=std_logic lab=OUTS}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CS model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l21 sig_type=std_logic lab=OUTS}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l22 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 700 0 0 {name=MFR
L=15
W=20
nf=1
mult=1
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd=0.01 nrs=0.01
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 670 0 0 {name=l347 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 80 700 0 0 {name=l348 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 120 730 0 0 {name=l349 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 120 700 0 0 {name=l350 sig_type=std_logic lab=FR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 700 0 0 {name=MNR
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
C {devices/lab_pin.sym} 280 670 0 0 {name=l351 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 240 700 0 0 {name=l352 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 280 730 0 0 {name=l353 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 280 700 0 0 {name=l354 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 700 0 0 {name=MPR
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
C {devices/lab_pin.sym} 440 670 0 0 {name=l355 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 400 700 0 0 {name=l356 sig_type=std_logic lab=XFER_B}
C {devices/lab_pin.sym} 440 730 0 0 {name=l357 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 440 700 0 0 {name=l358 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 700 0 0 {name=MDNR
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
C {devices/lab_pin.sym} 600 670 0 0 {name=l359 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 560 700 0 0 {name=l360 sig_type=std_logic lab=XFER_B}
C {devices/lab_pin.sym} 600 730 0 0 {name=l361 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 600 700 0 0 {name=l362 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 700 0 0 {name=MDPR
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
C {devices/lab_pin.sym} 760 670 0 0 {name=l363 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 720 700 0 0 {name=l364 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 760 730 0 0 {name=l365 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 760 700 0 0 {name=l366 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=CR model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 0 {name=l367 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 900 730 0 0 {name=l368 sig_type=std_logic lab=GND}
T {followers: deep n-well NMOS with body on source for unity body gain, W*L = 300 um2 for a Vth sigma near 0.47 mV} 40 -420 0 0 0.2 0.2 {}
T {transfer switches and dummies as in dds; C_S2, C_R2 of 0.5 pF hold the outputs} 40 -390 0 0 0.2 0.2 {}
T {sinks: nine series positions of nine parallel W 1 L 4 VBN units, each position one device with mult 9, the same circuit as nine strings of nine units; 324 um2 per sink keeps its share of the offset small} 1160 -600 0 0 0.2 0.2 {}
T {p-well to deep n-well junction (374 um2, 78 um) as a capacitor of its value at the reset level at tt, because the PDK's diode for it stalls the operating point with its anode off ground (buf2 deep n-well note)} 960 -360 0 0 0.2 0.2 {}
T {deep n-well on VDDA, its junction to the substrate: 24.1 um by 19.1 um (459 um2, 86 um), the p-well plus the 1.03 um enclosure} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -520 0 0 {name=MKS1
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l1001 sig_type=std_logic lab=FS}
C {devices/lab_pin.sym} 1180 -520 0 0 {name=l1002 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -490 0 0 {name=l1003 sig_type=std_logic lab=KS1}
C {devices/lab_pin.sym} 1220 -520 0 0 {name=l1004 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -440 0 0 {name=MKS2
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l1005 sig_type=std_logic lab=KS1}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l1006 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l1007 sig_type=std_logic lab=KS2}
C {devices/lab_pin.sym} 1220 -440 0 0 {name=l1008 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -360 0 0 {name=MKS3
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l1009 sig_type=std_logic lab=KS2}
C {devices/lab_pin.sym} 1180 -360 0 0 {name=l1010 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l1011 sig_type=std_logic lab=KS3}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l1012 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -280 0 0 {name=MKS4
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l1013 sig_type=std_logic lab=KS3}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l1014 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l1015 sig_type=std_logic lab=KS4}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l1016 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MKS5
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l1017 sig_type=std_logic lab=KS4}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l1018 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l1019 sig_type=std_logic lab=KS5}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l1020 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -120 0 0 {name=MKS6
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l1021 sig_type=std_logic lab=KS5}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l1022 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l1023 sig_type=std_logic lab=KS6}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l1024 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -40 0 0 {name=MKS7
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l1025 sig_type=std_logic lab=KS6}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l1026 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l1027 sig_type=std_logic lab=KS7}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l1028 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 40 0 0 {name=MKS8
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l1029 sig_type=std_logic lab=KS7}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l1030 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l1031 sig_type=std_logic lab=KS8}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l1032 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 120 0 0 {name=MKS9
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l1033 sig_type=std_logic lab=KS8}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l1034 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l1035 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l1036 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 380 0 0 {name=MKR1
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l1037 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 1180 380 0 0 {name=l1038 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l1039 sig_type=std_logic lab=KR1}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l1040 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 460 0 0 {name=MKR2
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l1041 sig_type=std_logic lab=KR1}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l1042 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l1043 sig_type=std_logic lab=KR2}
C {devices/lab_pin.sym} 1220 460 0 0 {name=l1044 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 540 0 0 {name=MKR3
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l1045 sig_type=std_logic lab=KR2}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l1046 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l1047 sig_type=std_logic lab=KR3}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l1048 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 620 0 0 {name=MKR4
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 590 0 0 {name=l1049 sig_type=std_logic lab=KR3}
C {devices/lab_pin.sym} 1180 620 0 0 {name=l1050 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l1051 sig_type=std_logic lab=KR4}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l1052 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 700 0 0 {name=MKR5
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l1053 sig_type=std_logic lab=KR4}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l1054 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l1055 sig_type=std_logic lab=KR5}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l1056 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 780 0 0 {name=MKR6
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l1057 sig_type=std_logic lab=KR5}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l1058 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l1059 sig_type=std_logic lab=KR6}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l1060 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 860 0 0 {name=MKR7
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l1061 sig_type=std_logic lab=KR6}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l1062 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 890 0 0 {name=l1063 sig_type=std_logic lab=KR7}
C {devices/lab_pin.sym} 1220 860 0 0 {name=l1064 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 940 0 0 {name=MKR8
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l1065 sig_type=std_logic lab=KR7}
C {devices/lab_pin.sym} 1180 940 0 0 {name=l1066 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l1067 sig_type=std_logic lab=KR8}
C {devices/lab_pin.sym} 1220 940 0 0 {name=l1068 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1020 0 0 {name=MKR9
L=4
W=1
nf=1
mult=9
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l1069 sig_type=std_logic lab=KR8}
C {devices/lab_pin.sym} 1180 1020 0 0 {name=l1070 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l1071 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l1072 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1000 -200 0 0 {name=CJS
m=1
value=114f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l1073 sig_type=std_logic lab=FS}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l1074 sig_type=std_logic lab=VDDA}
C {devices/capa.sym} 1000 700 0 0 {name=CJR
m=1
value=114f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l1075 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l1076 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/diode.sym} 1000 40 0 0 {name=DTS
model=model__parasitic__diode_ps2dn
area=459
perim=86
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l1077 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l1078 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/diode.sym} 1000 940 0 0 {name=DTR
model=model__parasitic__diode_ps2dn
area=459
perim=86
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l1079 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l1080 sig_type=std_logic lab=VDDA}
