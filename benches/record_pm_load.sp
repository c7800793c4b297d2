record_pm_load: phase margin of the common-gate bias loop against its gate-line load
.include $ROOT/spice/loop.spice

* LOOP FROM ITS LEAVES, BROKEN AT INN
* Tian's method, as in loop_ac, with the bypass open and the line behind the filter. Only the
* line's capacitance is scaled, and its 3 kOhm stays.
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
alter vgq dc = $&vc
ac lin 1 1k 1k
let cgg = abs(imag(i(vgq)))/(2*pi*1000)
let c_array = 65536*cgg
set c_array_s = $&c_array

* LOAD SWEEP
* Half-octave steps from 1/256 of the array's line to twice it. Each analysis makes a new plot, so
* the sweep's vectors live in a plot of their own and the results cross over as variables.
setplot new
set sweep = $curplot
let c_array = $c_array_s
let points = 19
let load_pf = vector(points)
let pm = vector(points)
let ugf_hz = vector(points)
echo "load_fraction,c_gl_pf,pm_deg,ugf_hz" > pm_load.csv
let k = 0
while k < points
  let fraction = 2^(-8 + k/2)
  let cgl3 = fraction*c_array/3
  set cgl3v = $&cgl3
  alter @c.xgl.c1[capacitance] = $cgl3v
  alter @c.xgl.c2[capacitance] = $cgl3v
  alter @c.xgl.c3[capacitance] = $cgl3v
  alter @iprobe[acmag] = 0
  alter @vprobe[acmag] = 1
  ac dec 20 0.01 1meg
  set probe_v = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 0.01 1meg
  set probe_i = $curplot
  let v1 = {$probe_v}.v(pdrep)
  let i1 = -{$probe_v}.i(vprobe)
  let v2 = v(pdrep)
  let b = -v1/(v1+1)
  let zl = (v1+1)/i1
  let zs = v2/(v1+1)
  let a = b - zs/zl
  let t = a*zl/(zl+zs)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf = -1
  let phu = 0
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  set ugf_s = $&ugf
  set phu_s = $&phu
  setplot $sweep
  destroy $probe_v $probe_i
  if $ugf_s < 0
    echo "error: no unity-gain crossing at load fraction $&fraction"
    quit 1
  end
  let load_pf[k] = 1e12*fraction*c_array
  let pm[k] = 180 + $phu_s
  let ugf_hz[k] = $ugf_s
  let c_pf = load_pf[k]
  let p = pm[k]
  echo "$&fraction,$&c_pf,$&p,$ugf_s" >> pm_load.csv
  let k = k + 1
end

* SMALLEST LOAD FOR 60 DEG
* Down from the heaviest load to the first point under 60 deg, interpolated in log of the load.
if pm[points - 1] < 60
  echo "error: under 60 deg at the heaviest load"
  quit 1
end
let floor_pf = load_pf[0]
let below = 0
let k = points - 1
while k > 0
  if pm[k - 1] < 60
    let below = 1
    let x0 = log10(load_pf[k - 1])
    let x1 = log10(load_pf[k])
    let x = x0 + (60 - pm[k - 1])*(x1 - x0)/(pm[k] - pm[k - 1])
    let floor_pf = 10^x
    break
  end
  let k = k - 1
end
let array_pf = 1e12*c_array
let pm_array = pm[16]
let pm_light = pm[0]
echo "c_gl_array_pf = $&array_pf"
echo "pm_array_deg = $&pm_array"
echo "pm_lightest_deg = $&pm_light"
echo "pm_60_load_pf = $&floor_pf"
echo "pm_60_reached = $&below"
.endc
.end
