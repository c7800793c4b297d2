* LOOP FROM ITS LEAVES, BROKEN AT INN
* Tian's method: a series voltage probe and a shunt current probe at the break keep the OTA's
* input capacitance on PDREP. SNS stays on PDREP, so the boost is off at the settled point. The
* bypass is open and the gate line hangs behind the filter, line_share of the array's.
vdd vdda 0 {vdd}
vbypass bypass 0 0
xreplica pdrep vloop vdda 0 replica
vprobe inn pdrep dc 0 ac 0
iprobe 0 pdrep dc 0 ac 0
xota 0 inn pdrep vloop ib vdda 0 ota
xbias vbp vbn ib vdda 0 bias
xfilter vloop vcont bypass ib vdda 0 filter
cpdrep pdrep 0 2f
cib ib 0 5f
xgl vcont far 0 gate_line
irep pdrep 0 5p

* GATE CAPACITANCE OF ONE PIXEL
* A pixel at the loop's VCONT, FD mid-swing and PD at 0 V; its CG gate current at 1 kHz gives cgg.
xpix pdq fdq gq rstq selq vrstq colq vdda 0 pixel
vgq gq 0 dc 0.37 ac 1
vpdq pdq 0 0
vfdq fdq 0 0.8
vrstq vrstq 0 0.8
vrq rstq 0 0
vsq selq 0 {vdd}
vcq colq 0 {vdd}

* REPLICA CG CHANNEL NOISE
xcgn vcgn gcgn scgn 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.47 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
vcgn vcgn 0 0.37
vgcgn gcgn 0 dc 0.37 ac 1
vscgn scgn 0 0
hcgn ncgn 0 vscgn 1

.control
save v(pdrep) v(inn) v(vcont) v(vloop) i(vprobe) i(vgq) i(vscgn) v(ncgn) onoise_spectrum
save @m.xfilter.xmsw.msky130_fd_pr__nfet_g5v0d10v5[gds]
save @m.xfilter.xmtw.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xfilter.xmns.msky130_fd_pr__nfet_g5v0d10v5[id]
foreach unit 1 2 3 4 5 6 7 8
  save @m.xfilter.xmrf{$unit}.msky130_fd_pr__nfet_g5v0d10v5[gds]
end
op
let vc = v(vcont)
alter vgq dc = $&vc
alter vgcgn dc = $&vc
alter vcgn dc = $&vc
ac lin 1 1k 1k
let cgg = abs(imag(i(vgq)))/(2*pi*1000)
let c_array = 65536*cgg
let cgl3 = line_share*c_array/3
set cggv = $&cgg
set c_array_v = $&c_array
set cgl3v = $&cgl3
alter @c.xgl.c1[capacitance] = $cgl3v
alter @c.xgl.c2[capacitance] = $cgl3v
alter @c.xgl.c3[capacitance] = $cgl3v

* OPERATING POINT AND FILTER RESISTANCE
* R_F is the eight units' channel resistance in series at the operating point, in parallel with the
* open bypass.
op
let vc = v(vcont)
let vl = v(vloop)
let vp = v(pdrep)
set vcv = $&vc
set vlv = $&vl
set vpv = $&vp
let r_units = 0
foreach unit 1 2 3 4 5 6 7 8
  let r_units = r_units + 1/@m.xfilter.xmrf{$unit}.msky130_fd_pr__nfet_g5v0d10v5[gds]
end
let rf = 1/(1/r_units + @m.xfilter.xmsw.msky130_fd_pr__nfet_g5v0d10v5[gds])
set rfv = $&rf
let itw = @m.xfilter.xmtw.msky130_fd_pr__nfet_g5v0d10v5[id]
let inet = itw - @m.xfilter.xmns.msky130_fd_pr__nfet_g5v0d10v5[id]
set itwv = $&itw
set inetv = $&inet
let irep = abs(i(vscgn))
set irepv = $&irep

alter @vprobe[acmag] = 1
ac dec 20 0.01 100k
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.01 100k

* Tian: v(pdrep) = -A v(inn) - Zs i(load) with the load Zl on INN
let v1 = ac2.v(pdrep)
let i1 = -ac2.i(vprobe)
let v2 = ac3.v(pdrep)
let b = -v1/(v1+1)
let zl = (v1+1)/i1
let zs = v2/(v1+1)
let a = b - zs/zl
let t = a*zl/(zl+zs)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = -1
let phu = 0
let gdc = 0
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac gdc find tdb at=0.01
if ugf < 1
  echo "error: no unity-gain crossing"
  quit 1
end

* FILTER CORNER
* VCONT against VLOOP in the same run, 3 dB down
let hf = db(ac3.v(vcont)/ac3.v(vloop))
let ff = -1
meas ac ff when hf=-3 fall=1
if ff < 0
  echo "error: no filter corner"
  quit 1
end

let pm = 180 + phu
let cglpf = 3e12*$cgl3v
let carray = 1e12*$c_array_v
let cggff = 1e15*$cggv
let rfm = 1e-6*$rfv
let c_rc = 1e12/(2*pi*ff*$rfv)
let pdmv = 1000*$vpv
let dvmv = 1000*($vcv - $vlv)
let itwn = 1e9*$itwv
let inetp = 1e12*$inetv
let vc = $vcv
let vl = $vlv
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "loop_gain_dc_db = $&gdc"
echo "c_gl_pf = $&cglpf"
echo "c_gl_array_pf = $&carray"
echo "pixel_cgg_ff = $&cggff"
echo "vcont_v = $&vc"
echo "vloop_v = $&vl"
echo "vcont_less_vloop_mv = $&dvmv"
echo "pdrep_mv = $&pdmv"
echo "r_f_mohm = $&rfm"
echo "f_filter_hz = $&ff"
echo "c_filtered_pf = $&c_rc"
echo "twin_current_na = $&itwn"
echo "filter_net_current_pa = $&inetp"

* replica CG channel noise against 2qI
noise v(ncgn) vgcgn lin 1 100 100
let r100 = onoise_spectrum^2/(2*echarge*$irepv)
set r100v = $&r100
noise v(ncgn) vgcgn lin 1 10k 10k
let r10k = onoise_spectrum^2/(2*echarge*$irepv)
set r10kv = $&r10k
let ipa = 1e12*$irepv
echo "rep_cg_current_pa = $&ipa"
echo "rep_cg_noise_2qi_ratio_100hz = $r100v"
echo "rep_cg_noise_2qi_ratio_10khz = $r10kv"
.endc
