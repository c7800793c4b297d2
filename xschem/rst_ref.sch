v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1760 0 0 {name=p1 lab=VRST}
C {devices/iopin.sym} 40 -1730 0 0 {name=p2 lab=BYPASS}
C {devices/iopin.sym} 40 -1700 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} 40 -1670 0 0 {name=p4 lab=GND}
T {ARRAY FOLLOWER
MF: seven 10/1 units at about 0.57 uA each, whose gm alone
recovers a row's reset charge on VRST within the 4 us reset.
RS: about 360 kOhm, the follower's only load (4 uA at tt)} 40 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -1480 0 0 {name=MF
L=1
W=10
nf=1
mult=7
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -1510 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -1450 0 0 {name=l2 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 80 -1480 0 0 {name=l3 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 120 -1480 0 0 {name=l4 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 260 -1480 0 0 {name=RS
W=0.35
L=360
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -1510 0 0 {name=l5 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 260 -1450 0 0 {name=l6 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 240 -1480 0 0 {name=l7 sig_type=std_logic lab=GND}
T {REPLICA FOLLOWER
MFR: two 7.1/1 units at MF's current density, so REP
stands within a few mV of VRST. MS: a tenth of a 10/1 unit,
about 50 nA of REP's current for the error amplifier's tail} 640 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -1480 0 0 {name=MFR
L=1
W=7.1
nf=1
mult=2
ad=2.059
as=2.059
pd=14.78
ps=14.78
nrd=0.0408 nrs=0.0408
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -1510 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 -1450 0 0 {name=l9 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 680 -1480 0 0 {name=l10 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 720 -1480 0 0 {name=l11 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -1480 0 0 {name=MS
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
C {devices/lab_pin.sym} 880 -1510 0 0 {name=l12 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 880 -1450 0 0 {name=l13 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 840 -1480 0 0 {name=l14 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 880 -1480 0 0 {name=l15 sig_type=std_logic lab=GND}
T {BANDGAP CORE ON REP
Q2 is 24 units of Q1, so R3 sets about 0.26 uA in each
branch from a dVBE of 82 mV. The resistors are long so
that the core and MFR take 0.84 uA and MF gets the rest of
the power budget. R1/R3 flattens REP from 0 to 70 C and
RA/RB puts it at 1.495 V, one reset pedestal above the
FD's 1.30 V} 40 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -1180 0 0 {name=RA
W=0.35
L=658.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -1210 0 0 {name=l16 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 100 -1150 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 80 -1180 0 0 {name=l18 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 100 -1060 0 0 {name=RB
W=0.35
L=2945
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -1090 0 0 {name=l19 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 100 -1030 0 0 {name=l20 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 80 -1060 0 0 {name=l21 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 260 -1180 0 0 {name=R1A
W=0.35
L=1156.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -1210 0 0 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 260 -1150 0 0 {name=l23 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 240 -1180 0 0 {name=l24 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 420 -1180 0 0 {name=R1C
W=0.35
L=1156.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -1210 0 0 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 -1150 0 0 {name=l26 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 400 -1180 0 0 {name=l27 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 420 -1060 0 0 {name=R3
W=0.35
L=320
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -1090 0 0 {name=l28 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 420 -1030 0 0 {name=l29 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 400 -1060 0 0 {name=l30 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 240 -940 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -970 0 0 {name=l31 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -940 0 0 {name=l32 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 260 -910 0 0 {name=l33 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 400 -940 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=24
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -970 0 0 {name=l34 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 380 -940 0 0 {name=l35 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 420 -910 0 0 {name=l36 sig_type=std_logic lab=GND}
T {ERROR AMPLIFIER
Symmetrical OTA, its tail mirrored 1:1 from MS. The pair
(20/20, own well) and the mirrors are large because their
offset reaches REP about 11 times over} 640 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -1180 0 0 {name=MPB
L=4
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
C {devices/lab_pin.sym} 720 -1210 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 -1150 0 0 {name=l38 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 680 -1180 0 0 {name=l39 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 720 -1180 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 -1180 0 0 {name=MPT
L=4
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
C {devices/lab_pin.sym} 880 -1210 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 -1150 0 0 {name=l42 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 840 -1180 0 0 {name=l43 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 880 -1180 0 0 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -1180 0 0 {name=MP1
L=20
W=20
nf=1
mult=1
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -1210 0 0 {name=l45 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1040 -1150 0 0 {name=l46 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1000 -1180 0 0 {name=l47 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1040 -1180 0 0 {name=l48 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 -1180 0 0 {name=MP2
L=20
W=20
nf=1
mult=1
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -1210 0 0 {name=l49 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1200 -1150 0 0 {name=l50 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1160 -1180 0 0 {name=l51 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1200 -1180 0 0 {name=l52 sig_type=std_logic lab=S}
T {NMOS mirrors 20/20, cascoded on G so that
VDDA cannot tip the output balance} 640 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -1000 0 0 {name=MN1
L=20
W=20
nf=1
mult=1
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -1030 0 0 {name=l53 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l54 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l55 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 720 -1000 0 0 {name=l56 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -1000 0 0 {name=MN2
L=20
W=20
nf=1
mult=1
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -1030 0 0 {name=l57 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 880 -970 0 0 {name=l58 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 840 -1000 0 0 {name=l59 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l60 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 -1000 0 0 {name=MN3
L=20
W=20
nf=1
mult=1
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -1030 0 0 {name=l61 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1040 -970 0 0 {name=l62 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1000 -1000 0 0 {name=l63 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1040 -1000 0 0 {name=l64 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 -1000 0 0 {name=MN4
L=20
W=20
nf=1
mult=1
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -1030 0 0 {name=l65 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1200 -970 0 0 {name=l66 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1160 -1000 0 0 {name=l67 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1200 -1000 0 0 {name=l68 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 -1000 0 0 {name=MN3C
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
C {devices/lab_pin.sym} 1360 -1030 0 0 {name=l69 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1360 -970 0 0 {name=l70 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1320 -1000 0 0 {name=l71 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1360 -1000 0 0 {name=l72 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -1000 0 0 {name=MN4C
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
C {devices/lab_pin.sym} 1520 -1030 0 0 {name=l73 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1520 -970 0 0 {name=l74 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l75 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1520 -1000 0 0 {name=l76 sig_type=std_logic lab=GND}
T {self-cascoded PMOS mirror (8/20 over 8/2)} 640 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -780 0 0 {name=MP3A
L=20
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -810 0 0 {name=l77 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 -750 0 0 {name=l78 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 680 -780 0 0 {name=l79 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 -780 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -660 0 0 {name=MP3B
L=2
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l81 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l82 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 680 -660 0 0 {name=l83 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 -660 0 0 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 -780 0 0 {name=MP4A
L=20
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -810 0 0 {name=l85 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 -750 0 0 {name=l86 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 840 -780 0 0 {name=l87 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 880 -780 0 0 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 -660 0 0 {name=MP4B
L=2
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -690 0 0 {name=l89 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 880 -630 0 0 {name=l90 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 840 -660 0 0 {name=l91 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l92 sig_type=std_logic lab=VDDA}
T {CG: 3.7 pF, about 88 deg of margin with the
bypass open (1 to 1.9 kHz) and closed (0.2 to 0.4 kHz)} 1020 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -740 0 0 {name=CG model=cap_mim_m3_1 W=21 L=21 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -770 0 0 {name=l93 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1080 -710 0 0 {name=l94 sig_type=std_logic lab=GND}
T {FILTER OUTSIDE THE LOOP
MF takes its gate GF from G through MPR and CF (14.6 pF),
a pole near 1 Hz, so the amplifier's and the core's noise
stay off VRST between two resets. MPR, MPD and MBY share one n-well on G,
so GF's junctions sit at zero bias and leak nothing} 1340 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1480 0 0 {name=CF model=cap_mim_m3_1 W=21 L=21 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1510 0 0 {name=l95 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 1400 -1450 0 0 {name=l96 sig_type=std_logic lab=GND}
T {MPR: 0.42/20 at MPD's gate, about 9 GOhm} 1340 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -1280 0 0 {name=MPR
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
C {devices/lab_pin.sym} 1420 -1310 0 0 {name=l97 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1420 -1250 0 0 {name=l98 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 1380 -1280 0 0 {name=l99 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 1420 -1280 0 0 {name=l100 sig_type=std_logic lab=G}
T {MPD: four 10/1 units on 0.6 nA} 1560 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -1280 0 0 {name=MPD
L=1
W=10
nf=1
mult=4
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -1310 0 0 {name=l101 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1640 -1250 0 0 {name=l102 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 1600 -1280 0 0 {name=l103 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 1640 -1280 0 0 {name=l104 sig_type=std_logic lab=G}
T {MNB: 0.42/20 from the amplifier's mirror. MNB2 draws
the same current from X, so MP4 returns what MPD takes from G} 1340 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -1100 0 0 {name=MNB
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
C {devices/lab_pin.sym} 1420 -1130 0 0 {name=l105 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 1420 -1070 0 0 {name=l106 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1380 -1100 0 0 {name=l107 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1420 -1100 0 0 {name=l108 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -1100 0 0 {name=MNB2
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
C {devices/lab_pin.sym} 1640 -1130 0 0 {name=l109 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1640 -1070 0 0 {name=l110 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1600 -1100 0 0 {name=l111 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1640 -1100 0 0 {name=l112 sig_type=std_logic lab=GND}
T {BYPASS
MBY closes with BYPASS high, through the
inverter MIP/MIN. Minimum size: its charge
on CF moves VRST about 0.1 mV at release} 1780 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 -1280 0 0 {name=MBY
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -1310 0 0 {name=l113 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1860 -1250 0 0 {name=l114 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 1820 -1280 0 0 {name=l115 sig_type=std_logic lab=BYB}
C {devices/lab_pin.sym} 1860 -1280 0 0 {name=l116 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 -1100 0 0 {name=MIP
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
C {devices/lab_pin.sym} 1860 -1130 0 0 {name=l117 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1860 -1070 0 0 {name=l118 sig_type=std_logic lab=BYB}
C {devices/lab_pin.sym} 1820 -1100 0 0 {name=l119 sig_type=std_logic lab=BYPASS}
C {devices/lab_pin.sym} 1860 -1100 0 0 {name=l120 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 -980 0 0 {name=MIN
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
C {devices/lab_pin.sym} 1860 -1010 0 0 {name=l121 sig_type=std_logic lab=BYB}
C {devices/lab_pin.sym} 1860 -950 0 0 {name=l122 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 -980 0 0 {name=l123 sig_type=std_logic lab=BYPASS}
C {devices/lab_pin.sym} 1860 -980 0 0 {name=l124 sig_type=std_logic lab=GND}
T {START-UP
Three long PMOS diodes hold SU high until REP stands
about 0.6 V above A, with the core running. Until then MSI
pulls X down, which drives G up} 40 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -400 0 0 {name=MSU1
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
C {devices/lab_pin.sym} 120 -430 0 0 {name=l125 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l126 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l127 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l128 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -400 0 0 {name=MSU2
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
C {devices/lab_pin.sym} 280 -430 0 0 {name=l129 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l130 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l131 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l132 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -400 0 0 {name=MSU3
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
C {devices/lab_pin.sym} 440 -430 0 0 {name=l133 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 440 -370 0 0 {name=l134 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l135 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l136 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -400 0 0 {name=MSD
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
C {devices/lab_pin.sym} 600 -430 0 0 {name=l137 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l138 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l139 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l140 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -400 0 0 {name=MSI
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
C {devices/lab_pin.sym} 760 -430 0 0 {name=l141 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 760 -370 0 0 {name=l142 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l143 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l144 sig_type=std_logic lab=GND}
