rst_ref_ac: loop gain of the reset reference, with the array's VRST net on its output follower
.include $ROOT/spice/array_loads.spice
.csparam vdd={vdd}

* REFERENCE ON ITS LOAD
* The row's 255 FDs hang on VRST through their reset devices, as in the reset state. BYPASS is held
* open for the first loop-gain run and closed for the second.
vdda VDDA 0 {vdd}
vbypass BYPASS 0 0
vnoise_in NOISE_IN 0 dc 0 ac 1  ; input that .noise requires, tied to nothing else
rnoise_in NOISE_IN 0 1
xref VRST BYPASS VDDA 0 rst_ref
xnet VRST 0 vrst_net
xrow VRST RST FD_ROW 0 vrst_row
vrst_gate RST 0 {vdd}

* LOOP BREAK AT RA
* RA (REP to B) is the one branch that every feedback path of the loop crosses. After the operating
* point it is opened and replaced by rprobe, of RA's resistance there, in series with Tian's voltage
* probe. The shunt current probe sits on the follower side.
rprobe xref.rep NP 1e15
vprobe xref.b NP dc 0 ac 0
iprobe 0 NP dc 0 ac 0

.control
save all @r.xref.xra.rbody[i] @m.xref.xmpr.msky130_fd_pr__pfet_g5v0d10v5[gds]
op
let ra = (v(xref.rep) - v(xref.b))/abs(@r.xref.xra.rbody[i])
let vrst_op = v(vrst)
let rep_op = v(xref.rep)
let headroom = vdd - v(xref.g)
let offset = 1000*(v(xref.a) - v(xref.c))
let follower_offset = 1000*(v(vrst) - v(xref.rep))
set ra_value = $&ra
set vrst_value = $&vrst_op
set rep_value = $&rep_op
set headroom_value = $&headroom
set offset_value = $&offset
set follower_value = $&follower_offset
let filter_r = 1e-9/@m.xref.xmpr.msky130_fd_pr__pfet_g5v0d10v5[gds]
set filter_value = $&filter_r
if abs(v(xref.gf) - v(xref.g)) > 0.01
  echo "rst_ref_ac: the filtered gate is off the loop's gate by more than 10 mV"
  quit 1
end

* VRST NOISE BETWEEN TWO RESETS
* The two samples of a pair take VRST at resets one frame (80 us) or the longest integration (3.05 ms)
* apart, so its spectrum is weighted by 2(1 - cos 2 pi f T) before it is integrated.
noise v(vrst) vnoise_in dec 20 0.1 10meg
setplot noise1
let f = frequency
let s = onoise_spectrum^2
let nl = length(f) - 1
let total = sqrt(integ(s))
let pair = sqrt(integ(s*2*(1 - cos(2*pi*f*80e-6))))
let pair_long = sqrt(integ(s*2*(1 - cos(2*pi*f*3.05e-3))))
let total_uv = 1e6*total[nl]
let pair_uv = 1e6*pair[nl]
let pair_long_uv = 1e6*pair_long[nl]
let at1k = 1e9*onoise_spectrum[80]
set noise_total = $&total_uv
set noise_pair = $&pair_uv
set noise_pair_long = $&pair_long_uv
set noise_1k = $&at1k
alter @r.xref.xra.rbody[resistance] = 1e15
alter @r.xref.xra.rhead[resistance] = 1e15
alter rprobe = $ra_value

* LOOP GAIN, BYPASS OPEN AND CLOSED
set worst_pm = 1000
foreach closed 0 1
  set state = open
  if $closed > 0
    alter vbypass dc = $&vdd
    set state = closed
  end
  op
  let shift = 1e6*(v(xref.rep) - $rep_value)
  set shift_value = $&shift
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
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
  let ugf = -1
  let phu = 0
  let gdc = 0
  let gm180 = 0
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  meas ac gdc find tdb at=0.01
  meas ac gm180 find tdb when tph=-180 fall=1
  if ugf < 0.1
    echo "rst_ref_ac: no unity-gain crossing with the bypass $state"
    quit 1
  end
  let pm = 180 + phu
  let gmargin = -gm180
  echo "pm_deg_$state = $&pm"
  echo "ugf_hz_$state = $&ugf"
  echo "loop_gain_dc_db_$state = $&gdc"
  echo "gain_margin_db_$state = $&gmargin"
  echo "break_shift_uv_$state = $shift_value"
  if pm < $worst_pm
    set worst_pm = $&pm
  end
end
let rak = $ra_value/1000
echo "pm_deg = $worst_pm"
echo "vrst_v = $vrst_value"
echo "gate_headroom_v = $headroom_value"
echo "input_offset_mv = $offset_value"
echo "follower_offset_mv = $follower_value"
echo "ra_kohm = $&rak"
echo "filter_resistance_gohm = $filter_value"
echo "vrst_noise_pair_uv = $noise_pair"
echo "vrst_noise_pair_long_uv = $noise_pair_long"
echo "vrst_noise_total_uv = $noise_total"
echo "vrst_noise_1khz_nv = $noise_1k"
.endc
.end
