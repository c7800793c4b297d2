loop_ac: common-gate bias loop broken at INN into the gate-line load
.include $ROOT/spice/loop.spice

* LOOP FROM ITS LEAVES, BROKEN AT INN
* Tian's method: a series voltage probe and a shunt current probe at the break keep the
* OTA's input capacitance on PDREP. SNS stays on PDREP; the boost is off at the settled point.
vdd vdda 0 {vdd}
xreplica pdrep vcont vdda 0 replica
vprobe inn pdrep dc 0 ac 0
iprobe 0 pdrep dc 0 ac 0
xota 0 inn pdrep vcont ib vdda 0 ota
xbias vbp vbn ib vdda 0 bias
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
save v(pdrep) v(inn) v(vcont) i(vprobe) i(vgq) i(vscgn) v(ncgn) onoise_spectrum
op
let vc = v(vcont)
alter vgq dc = $&vc
alter vgcgn dc = $&vc
alter vcgn dc = $&vc
ac lin 1 1k 1k
let cgg = abs(imag(i(vgq)))/(2*pi*1000)
* The drawn pixel carries its share of the gate line's wire, so its extracted cgg is the whole load.
let cgl3 = 65536*cgg/3
set cggv = $&cgg
set cgl3v = $&cgl3
alter @c.xgl.c1[capacitance] = $cgl3v
alter @c.xgl.c2[capacitance] = $cgl3v
alter @c.xgl.c3[capacitance] = $cgl3v

op
let vc = v(vcont)
let vp = v(pdrep)
set vcv = $&vc
set vpv = $&vp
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
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac gdc find tdb at=0.01
if ugf < 1
  echo "loop_ac: no unity-gain crossing"
  quit 1
end
let pm = 180 + phu
let cglpf = 3e12*$cgl3v
let cggff = 1e15*$cggv
let vc = $vcv
let vp = $vpv
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "loop_gain_dc_db = $&gdc"
echo "c_gl_pf = $&cglpf"
echo "pixel_cgg_ff = $&cggff"
echo "vcont_v = $&vc"
let pdmv = 1000*vp
echo "pdrep_mv = $&pdmv"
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
.end
