rst_ref_ac: loop gain of the reset reference into the array's VRST net
.include $ROOT/spice/array_loads.spice
.csparam vdd={vdd}

* REFERENCE ON ITS LOAD
* The row's 255 FDs hang on VRST through their reset devices, as in the reset state.
vdda VDDA 0 {vdd}
vnoise_in NOISE_IN 0 dc 0 ac 1  ; input that .noise requires, tied to nothing else
rnoise_in NOISE_IN 0 1
xref VRST VDDA 0 rst_ref
xnet VRST 0 vrst_net
xrow VRST RST FD_ROW 0 vrst_row
vrst_gate RST 0 {vdd}

* LOOP BREAK AT RA
* RA (VRST to B) is the one branch that every feedback path of the loop crosses. After the operating
* point it is opened and replaced by rprobe, of RA's resistance there, in series with Tian's voltage
* probe. The shunt current probe sits on the follower side.
rprobe VRST NP 1e15
vprobe xref.b NP dc 0 ac 0
iprobe 0 NP dc 0 ac 0

.control
save all @r.xref.xra.rbody[i]
op
let ra = (v(vrst) - v(xref.b))/abs(@r.xref.xra.rbody[i])
let vrst_op = v(vrst)
let headroom = vdd - v(xref.g)
let offset = 1000*(v(xref.a) - v(xref.c))
set ra_value = $&ra
set vrst_value = $&vrst_op
set headroom_value = $&headroom
set offset_value = $&offset

* VRST NOISE BETWEEN TWO RESETS
* The two samples of a pair take VRST at resets one frame (80 us) apart, so its spectrum is
* weighted by 2(1 - cos 2 pi f T) before it is integrated.
noise v(vrst) vnoise_in dec 20 1 10meg
setplot noise1
let f = frequency
let s = onoise_spectrum^2
let nl = length(f) - 1
let total = sqrt(integ(s))
let pair = sqrt(integ(s*2*(1 - cos(2*pi*f*80e-6))))
let total_uv = 1e6*total[nl]
let pair_uv = 1e6*pair[nl]
let at1k = 1e9*onoise_spectrum[60]
set noise_total = $&total_uv
set noise_pair = $&pair_uv
set noise_1k = $&at1k
alter @r.xref.xra.rbody[resistance] = 1e15
alter @r.xref.xra.rhead[resistance] = 1e15
alter rprobe = $ra_value

op
let shift = 1e6*(v(vrst) - $vrst_value)
set shift_value = $&shift

alter @vprobe[acmag] = 1
ac dec 20 0.01 10meg
let v1 = v(np)
let i1 = -i(vprobe)
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.01 10meg

* Tian: v(NP) = -A v(B) - Zs i(load), with the core as the load on B
let v1 = {$voltage_run}.v1
let i1 = {$voltage_run}.i1
let v2 = v(np)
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
meas ac f180 when tph=-180 fall=1
meas ac gm180 find tdb when tph=-180 fall=1
if ugf < 0.1
  echo "rst_ref_ac: no unity-gain crossing"
  quit 1
end
let pm = 180 + phu
let gmargin = -gm180
let rak = $ra_value/1000
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "loop_gain_dc_db = $&gdc"
echo "gain_margin_db = $&gmargin"
echo "phase_180_hz = $&f180"
echo "vrst_v = $vrst_value"
echo "gate_headroom_v = $headroom_value"
echo "input_offset_mv = $offset_value"
echo "break_shift_uv = $shift_value"
echo "ra_kohm = $&rak"
echo "vrst_noise_pair_uv = $noise_pair"
echo "vrst_noise_total_uv = $noise_total"
echo "vrst_noise_1khz_nv = $noise_1k"
.endc
.end
