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
C {devices/lab_pin.sym} 140 -330 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l12 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l13 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l14 sig_type=std_logic lab=VDDA}
T {reference diode for the bias current} 60 -370 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 340 -330 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l16 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l18 sig_type=std_logic lab=VDDA}
T {tail 1:1, sets gm for f_u} 260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -40 0 0 {name=M2
L=3
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.048 nrs=0.048
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l20 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 -10 0 0 {name=l21 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l22 sig_type=std_logic lab=TAIL}
T {input pair: weak inversion, area for offset, gate within the PDREP budget} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -40 0 0 {name=M3
L=3
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.048 nrs=0.048
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -70 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l24 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 740 -10 0 0 {name=l25 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l26 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 480 0 0 {name=M4
L=20
W=25
nf=1
mult=1
ad=7.25
as=7.25
pd=50.58
ps=50.58
nrd=0.012 nrs=0.012
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 450 0 0 {name=l27 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 500 480 0 0 {name=l28 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 540 510 0 0 {name=l29 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 540 480 0 0 {name=l30 sig_type=std_logic lab=GND}
T {folding sinks 2.5x the reference, above the boosted tail so a fold never starves; a smaller sink current raises the output resistance} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 480 0 0 {name=M5
L=20
W=25
nf=1
mult=1
ad=7.25
as=7.25
pd=50.58
ps=50.58
nrd=0.012 nrs=0.012
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 740 450 0 0 {name=l31 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 700 480 0 0 {name=l32 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 740 510 0 0 {name=l33 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 740 480 0 0 {name=l34 sig_type=std_logic lab=GND}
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
C {devices/lab_pin.sym} 540 190 0 0 {name=l35 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 500 220 0 0 {name=l36 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 540 250 0 0 {name=l37 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 540 220 0 0 {name=l38 sig_type=std_logic lab=GND}
T {cascodes in weak inversion} 460 150 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 740 190 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 700 220 0 0 {name=l40 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 740 250 0 0 {name=l41 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 740 220 0 0 {name=l42 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -300 0 0 {name=M8
L=20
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
C {devices/lab_pin.sym} 540 -330 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l44 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l45 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l46 sig_type=std_logic lab=VDDA}
T {top mirror: long for offset, wide so the mirror and cascode diodes leave the left cascode saturated at ss_cold} 460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -300 0 0 {name=M9
L=20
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
C {devices/lab_pin.sym} 740 -330 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l48 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l49 sig_type=std_logic lab=AR}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l50 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -300 0 0 {name=M10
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
C {devices/lab_pin.sym} 940 -330 0 0 {name=l51 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l52 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 940 -270 0 0 {name=l53 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l54 sig_type=std_logic lab=VDDA}
T {cascode mirror, as wide as the top mirror} 860 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -300 0 0 {name=M11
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
C {devices/lab_pin.sym} 1140 -330 0 0 {name=l55 sig_type=std_logic lab=AR}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l56 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1140 -270 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l58 sig_type=std_logic lab=VDDA}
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
C {devices/lab_pin.sym} 140 -70 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l60 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 140 -10 0 0 {name=l61 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 140 -40 0 0 {name=l62 sig_type=std_logic lab=VDDA}
T {sink reference} 60 -110 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 140 450 0 0 {name=l63 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 100 480 0 0 {name=l64 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 140 510 0 0 {name=l65 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 140 480 0 0 {name=l66 sig_type=std_logic lab=GND}
T {sink reference diode, 1/2.5 of a sink} 60 410 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 340 -70 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l68 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l69 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l70 sig_type=std_logic lab=VDDA}
T {cascode bias} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 480 0 0 {name=M15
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
C {devices/lab_pin.sym} 340 450 0 0 {name=l71 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 300 480 0 0 {name=l72 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 340 510 0 0 {name=l73 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 340 480 0 0 {name=l74 sig_type=std_logic lab=GND}
T {narrow long diode sets the cascode gates; folding nodes near 95 mV at tt, higher than wanted for the output floor} 260 410 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1340 -330 0 0 {name=l75 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l76 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1340 -270 0 0 {name=l77 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1340 -300 0 0 {name=l78 sig_type=std_logic lab=VDDA}
T {slew boost: one tail, so the boosted tail stays under a folding sink} 1260 -370 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1340 -70 0 0 {name=l79 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1300 -40 0 0 {name=l80 sig_type=std_logic lab=CTL}
C {devices/lab_pin.sym} 1340 -10 0 0 {name=l81 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1340 -40 0 0 {name=l82 sig_type=std_logic lab=VDDA}
T {boost switch} 1260 -110 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1540 -330 0 0 {name=l83 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1500 -300 0 0 {name=l84 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1540 -270 0 0 {name=l85 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l86 sig_type=std_logic lab=VDDA}
T {sense tails, equal to the reference} 1460 -370 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1540 -70 0 0 {name=l87 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1500 -40 0 0 {name=l88 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 1540 -10 0 0 {name=l89 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1540 -40 0 0 {name=l90 sig_type=std_logic lab=VDDA}
T {low sense: 1:4 pair against a half-tail sink trips near -n kT/q ln4 (about -50 mV)} 1460 -110 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l91 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1700 -40 0 0 {name=l92 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1740 -10 0 0 {name=l93 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1740 -40 0 0 {name=l94 sig_type=std_logic lab=VDDA}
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
C {devices/lab_pin.sym} 1540 450 0 0 {name=l95 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l96 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1540 510 0 0 {name=l97 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l98 sig_type=std_logic lab=GND}
T {sense thresholds, half the reference} 1460 410 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1940 -330 0 0 {name=l99 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1900 -300 0 0 {name=l100 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1940 -270 0 0 {name=l101 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l102 sig_type=std_logic lab=VDDA}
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
C {devices/lab_pin.sym} 1940 -70 0 0 {name=l103 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1900 -40 0 0 {name=l104 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 1940 -10 0 0 {name=l105 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1940 -40 0 0 {name=l106 sig_type=std_logic lab=VDDA}
T {high sense, mirrored pair: trips near +50 mV} 1860 -110 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 2140 -70 0 0 {name=l107 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 2100 -40 0 0 {name=l108 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2140 -10 0 0 {name=l109 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 2140 -40 0 0 {name=l110 sig_type=std_logic lab=VDDA}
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
C {devices/lab_pin.sym} 1940 450 0 0 {name=l111 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l112 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l113 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l114 sig_type=std_logic lab=GND}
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
C {devices/lab_pin.sym} 2340 -330 0 0 {name=l115 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2300 -300 0 0 {name=l116 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2340 -270 0 0 {name=l117 sig_type=std_logic lab=CTL}
C {devices/lab_pin.sym} 2340 -300 0 0 {name=l118 sig_type=std_logic lab=VDDA}
T {boost control pull-up} 2260 -370 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 2340 190 0 0 {name=l119 sig_type=std_logic lab=CTL}
C {devices/lab_pin.sym} 2300 220 0 0 {name=l120 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 2340 250 0 0 {name=l121 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2340 220 0 0 {name=l122 sig_type=std_logic lab=GND}
T {either sense pulls the control low and turns the boost on} 2260 150 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 2540 190 0 0 {name=l123 sig_type=std_logic lab=CTL}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l124 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 2540 250 0 0 {name=l125 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2540 220 0 0 {name=l126 sig_type=std_logic lab=GND}
