record_loop_gain: loop gain and phase of the common-gate bias loop into the gate-line load
.include $ROOT/spice/loop.spice

* LOOP FROM ITS LEAVES, BROKEN AT INN
* Tian's method, as in loop_ac: a series voltage probe and a shunt current probe at the break keep
* the OTA's input capacitance on PDREP. The boost is off at the settled point, the bypass open and
* the line behind the filter.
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
xpix pdq fdq gq rstq selq vrstq colq vdda 0 pixel
vgq gq 0 dc 0.37 ac 1
vpdq pdq 0 0
vfdq fdq 0 0.8
vrstq vrstq 0 0.8
vrq rstq 0 0
vsq selq 0 {vdd}
vcq colq 0 {vdd}

.control
save v(pdrep) v(inn) v(vcont) i(vprobe) i(vgq)
op
let vc = v(vcont)
set vcont_v = $&vc
alter vgq dc = $&vc
ac lin 1 1k 1k
let cgg = abs(imag(i(vgq)))/(2*pi*1000)
let cgl3 = 65536*cgg/3
set cgl3v = $&cgl3
alter @c.xgl.c1[capacitance] = $cgl3v
alter @c.xgl.c2[capacitance] = $cgl3v
alter @c.xgl.c3[capacitance] = $cgl3v

op
alter @vprobe[acmag] = 1
ac dec 20 0.01 100k
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.01 100k

* LOOP GAIN
let v1 = ac2.v(pdrep)
let i1 = -ac2.i(vprobe)
let v2 = ac3.v(pdrep)
let b = -v1/(v1+1)
let zl = (v1+1)/i1
let zs = v2/(v1+1)
let a = b - zs/zl
let t = a*zl/(zl+zs)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ugf when gain_db=0 fall=1
meas ac phu find phase_deg when gain_db=0 fall=1
meas ac gdc find gain_db at=0.01
if ugf < 1
  echo "error: no unity-gain crossing"
  quit 1
end
let pm = 180 + phu
let cglpf = 3e12*$cgl3v

* phase unwrapped by cph
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop_gain.txt gain_db phase_deg

echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "loop_gain_dc_db = $&gdc"
echo "c_gl_pf = $&cglpf"
echo "vcont_v = $vcont_v"
.endc
.end
