v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=VBP}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=VBN}
C {devices/iopin.sym} 40 -840 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} 40 -810 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} 40 -780 0 0 {name=p5 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -300 0 0 {name=M1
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
C {devices/lab_pin.sym} 140 -330 0 0 {name=l127 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l128 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l129 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l130 sig_type=std_logic lab=VDDA}
T {core PMOS and the VBP line device, 0.5 uA at tt: W/L 4 keeps the column load near 0.08 V of V_DSAT} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -300 0 0 {name=M2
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
C {devices/lab_pin.sym} 340 -330 0 0 {name=l131 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l132 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l133 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l134 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 220 0 0 {name=M3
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
C {devices/lab_pin.sym} 340 190 0 0 {name=l135 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 300 220 0 0 {name=l136 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 340 250 0 0 {name=l137 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 340 220 0 0 {name=l138 sig_type=std_logic lab=GND}
T {core NMOS unit, near weak inversion so I = n kT/q ln8 / R} 260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 220 0 0 {name=M4
L=2
W=10
nf=1
mult=8
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 140 190 0 0 {name=l139 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 100 220 0 0 {name=l140 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 140 250 0 0 {name=l141 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 140 220 0 0 {name=l142 sig_type=std_logic lab=GND}
T {eight units} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 140 480 0 0 {name=R1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 450 0 0 {name=l143 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 140 510 0 0 {name=l144 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 120 480 0 0 {name=l145 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 340 480 0 0 {name=R2
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 450 0 0 {name=l146 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 340 510 0 0 {name=l147 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 320 480 0 0 {name=l148 sig_type=std_logic lab=GND}
T {res_high_po, two 80 um segments: sets the core current and the OTA's gm as 1/R} 80 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -300 0 0 {name=M5
L=2
W=8
nf=1
mult=4
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.036 nrs=0.036
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -330 0 0 {name=l149 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l150 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l151 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l152 sig_type=std_logic lab=VDDA}
T {VBN line feed, four core PMOS units, 2 uA: charges the 430 pF of the other columns' sink gates within the start-up time} 460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=M6
L=4
W=1
nf=1
mult=4
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 190 0 0 {name=l153 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 500 220 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 250 0 0 {name=l155 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 540 220 0 0 {name=l156 sig_type=std_logic lab=GND}
T {VBN line device, four W 1 L 4 units, so each matches a column unit at 0.5 uA} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 800 0 0 {name=M7_1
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
C {devices/lab_pin.sym} 740 770 0 0 {name=l200 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 700 800 0 0 {name=l201 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 740 830 0 0 {name=l202 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 740 800 0 0 {name=l203 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 800 0 0 {name=M7_2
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
C {devices/lab_pin.sym} 900 770 0 0 {name=l204 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 860 800 0 0 {name=l205 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 900 830 0 0 {name=l206 sig_type=std_logic lab=IB2}
C {devices/lab_pin.sym} 900 800 0 0 {name=l207 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 800 0 0 {name=M7_3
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
C {devices/lab_pin.sym} 1060 770 0 0 {name=l208 sig_type=std_logic lab=IB2}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l209 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l210 sig_type=std_logic lab=IB3}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l211 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=M7_4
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
C {devices/lab_pin.sym} 1220 770 0 0 {name=l212 sig_type=std_logic lab=IB3}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l213 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l214 sig_type=std_logic lab=IB4}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l215 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 800 0 0 {name=M7_5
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
C {devices/lab_pin.sym} 1380 770 0 0 {name=l216 sig_type=std_logic lab=IB4}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l217 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1380 830 0 0 {name=l218 sig_type=std_logic lab=IB5}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l219 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 800 0 0 {name=M7_6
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
C {devices/lab_pin.sym} 1540 770 0 0 {name=l220 sig_type=std_logic lab=IB5}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l221 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1540 830 0 0 {name=l222 sig_type=std_logic lab=IB6}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l223 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 800 0 0 {name=M7_7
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
C {devices/lab_pin.sym} 1700 770 0 0 {name=l224 sig_type=std_logic lab=IB6}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l225 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l226 sig_type=std_logic lab=IB7}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l227 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 800 0 0 {name=M7_8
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
C {devices/lab_pin.sym} 1860 770 0 0 {name=l228 sig_type=std_logic lab=IB7}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l229 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1860 830 0 0 {name=l230 sig_type=std_logic lab=IB8}
C {devices/lab_pin.sym} 1860 800 0 0 {name=l231 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 800 0 0 {name=M7_9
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
C {devices/lab_pin.sym} 2020 770 0 0 {name=l232 sig_type=std_logic lab=IB8}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l233 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l234 sig_type=std_logic lab=IB9}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l235 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 800 0 0 {name=M7_10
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
C {devices/lab_pin.sym} 2180 770 0 0 {name=l236 sig_type=std_logic lab=IB9}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l237 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2180 830 0 0 {name=l238 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l239 sig_type=std_logic lab=GND}
T {OTA reference, 55 nA: ten core units in series, so the 1:10 ratio holds in weak inversion at every corner} 700 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -300 0 0 {name=M8
L=20
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -330 0 0 {name=l161 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l162 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 940 -270 0 0 {name=l163 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l164 sig_type=std_logic lab=VDDA}
T {start-up pull-up: three long diodes, nanoamperes once running} 860 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -40 0 0 {name=M9
L=20
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -70 0 0 {name=l165 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l166 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 940 -10 0 0 {name=l167 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 940 -40 0 0 {name=l168 sig_type=std_logic lab=SU1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 220 0 0 {name=M10
L=20
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 940 190 0 0 {name=l169 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 900 220 0 0 {name=l170 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 940 250 0 0 {name=l171 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 940 220 0 0 {name=l172 sig_type=std_logic lab=SU2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 220 0 0 {name=M11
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
C {devices/lab_pin.sym} 1140 190 0 0 {name=l173 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l174 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1140 250 0 0 {name=l175 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l176 sig_type=std_logic lab=GND}
T {core running pulls SU low} 1060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 220 0 0 {name=M12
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
C {devices/lab_pin.sym} 1340 190 0 0 {name=l177 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l178 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1340 250 0 0 {name=l179 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l180 sig_type=std_logic lab=GND}
T {kick: pulls VBP down while the core is off} 1260 150 0 0 0.2 0.2 {}
