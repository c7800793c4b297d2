model block: photodiode bias law, its conductance and capacitance, on the common-gate loop
.include $ROOT/spice/loop.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/photodiode.spice

* LOOP AND GATE LINE
vdd VDDA 0 {vdd}
xloop PDREP VLOOP VCONT BYPASS VBP VBN VDDA 0 loop
vbypass BYPASS 0 0
xgate_line VCONT FAR 0 gate_line
xbias_lines VBP VBN VDDA 0 bias_lines
irep PDREP 0 5p

* PIXELS AT FIVE PHOTOCURRENTS AND ONE DARK
* Reset is held on, so every FD sits at vfd, and the rows are selected onto a column load.
* Each PD also carries a zero-DC AC current for its conductance and capacitance, and each FD its
* own ammeter for the charge that the common gate moves onto the FD as the PD moves.
vfd FD 0 0.8
vrst_gate RST 0 {vdd}
vsel SEL_B 0 0
xload COL VBP VDDA col_load
vm1 FD FD1 0
vm2 FD FD2 0
vm3 FD FD3 0
vm4 FD FD4 0
vm5 FD FD5 0
xpix1 PD1 FD1 FAR RST SEL_B FD1 COL VDDA 0 pixel
xpix2 PD2 FD2 FAR RST SEL_B FD2 COL VDDA 0 pixel
xpix3 PD3 FD3 FAR RST SEL_B FD3 COL VDDA 0 pixel
xpix4 PD4 FD4 FAR RST SEL_B FD4 COL VDDA 0 pixel
xpix5 PD5 FD5 FAR RST SEL_B FD5 COL VDDA 0 pixel
xpix_dark PD_DARK FD FAR RST SEL_B FD COL VDDA 0 pixel
xpd1 PD1 0 photodiode
xpd2 PD2 0 photodiode
xpd3 PD3 0 photodiode
xpd4 PD4 0 photodiode
xpd5 PD5 0 photodiode
xpd_dark PD_DARK 0 photodiode
ipd1 PD1 0 dc 1p
ipd2 PD2 0 dc 2p
ipd3 PD3 0 dc 4.5p
ipd4 PD4 0 dc 10p
ipd5 PD5 0 dc 20p
iac1 0 PD1 dc 0 ac 1
iac2 0 PD2 dc 0 ac 1
iac3 0 PD3 dc 0 ac 1
iac4 0 PD4 dc 0 ac 1
iac5 0 PD5 dc 0 ac 1

* FORWARD JUNCTIONS
* A separate photodiode and a pixel's FD, its common gate and reset off, are swept forward for the
* clamps that an over-exposed pixel reaches.
xpd_forward PDF 0 photodiode
vforward PDF 0 0
xpix_forward PDX FDX CG_OFF CG_OFF SEL_B VRST_HIGH COL VDDA 0 pixel
xpd_x PDX 0 photodiode
vcg_off CG_OFF 0 0
vrst_high VRST_HIGH 0 1.5
vfd_forward FDX 0 0

.control
save v(PD1) v(PD2) v(PD3) v(PD4) v(PD5) v(PD_DARK) v(VCONT) v(PDREP) i(vforward) i(vfd_forward)
+ i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
op
let vcont = v(VCONT)
let pdrep = v(PDREP)
echo "vcont_v = $&vcont"
echo "pdrep_v = $&pdrep"
let v1 = v(PD1)
let v2 = v(PD2)
let v3 = v(PD3)
let v4 = v(PD4)
let v5 = v(PD5)
echo "pd_1_v = $&v1"
echo "pd_2_v = $&v2"
echo "pd_3_v = $&v3"
echo "pd_4_v = $&v4"
echo "pd_5_v = $&v5"
let v_dark = v(PD_DARK)
echo "pd_dark_v = $&v_dark"

* CONDUCTANCE AND CAPACITANCE AT 10 KHZ
ac lin 1 10k 10k
let y1 = 1/v(PD1)
let y2 = 1/v(PD2)
let y3 = 1/v(PD3)
let y4 = 1/v(PD4)
let y5 = 1/v(PD5)
let w = 2*pi*frequency
let g1 = real(y1)
let g2 = real(y2)
let g3 = real(y3)
let g4 = real(y4)
let g5 = real(y5)
let c1 = real(imag(y1)/w)
let c2 = real(imag(y2)/w)
let c3 = real(imag(y3)/w)
let c4 = real(imag(y4)/w)
let c5 = real(imag(y5)/w)
echo "g_pd_1_s = $&g1"
echo "g_pd_2_s = $&g2"
echo "g_pd_3_s = $&g3"
echo "g_pd_4_s = $&g4"
echo "g_pd_5_s = $&g5"
echo "c_pd_1_f = $&c1"
echo "c_pd_2_f = $&c2"
echo "c_pd_3_f = $&c3"
echo "c_pd_4_f = $&c4"
echo "c_pd_5_f = $&c5"

* The FD's share: current into the FD per volt of PD, whose imaginary part is a transcapacitance
let x1 = real(imag(-i(vm1)/v(PD1))/w)
let x2 = real(imag(-i(vm2)/v(PD2))/w)
let x3 = real(imag(-i(vm3)/v(PD3))/w)
let x4 = real(imag(-i(vm4)/v(PD4))/w)
let x5 = real(imag(-i(vm5)/v(PD5))/w)
echo "c_x_1_f = $&x1"
echo "c_x_2_f = $&x2"
echo "c_x_3_f = $&x3"
echo "c_x_4_f = $&x4"
echo "c_x_5_f = $&x5"

* DRAIN DEPENDENCE
dc vfd 1.4 0.2 -0.05
wrdata pd_drain.data v(PD1) v(PD3) v(PD5)

* FORWARD CLAMPS
dc vforward 0 -0.7 -0.01
wrdata pd_forward.data i(vforward)
dc vfd_forward 0 -0.5 -0.01
wrdata fd_forward.data i(vfd_forward)
.endc
.end
