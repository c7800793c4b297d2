filter: gate-line filter's DC error with the bypass open, and VCONT's step when the bypass opens
.include $ROOT/spice/loop.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/bypass_shift.spice

vdd vdda 0 {vdd}
vddd_source vddd_pad 0 {vddd}
rddd vddd_pad vddd 50

* BYPASS OPEN
* The whole array's gate line and one column's, at their DC operating point.
vopen bypass_open 0 0
xloop_f pdrep_f vloop_f vcont_f bypass_open vbp_f vbn_f vdda 0 loop
xloop_s pdrep_s vloop_s vcont_s bypass_open vbp_s vbn_s vdda 0 loop
xgl_f vcont_f far_f 0 gate_line
xgl_s vcont_s far_s 0 gate_line cgl={594p/256}
irep_f pdrep_f 0 5p
irep_s pdrep_s 0 5p

* BYPASS OPENED BY FILT
* Settled with the bypass closed, FILT rises at 1 ms.
vfilt filt_drive 0 pwl(0 0 1m 0 1.000002m {vddd})
rfilt filt_drive filt 50
xloop_fo pdrep_fo vloop_fo vcont_fo bypass_fo vbp_fo vbn_fo vdda 0 loop
xloop_so pdrep_so vloop_so vcont_so bypass_so vbp_so vbn_so vdda 0 loop
xshift_fo filt bypass_fo vddd vdda 0 bypass_shift
xshift_so filt bypass_so vddd vdda 0 bypass_shift
xgl_fo vcont_fo far_fo 0 gate_line
xgl_so vcont_so far_so 0 gate_line cgl={594p/256}
irep_fo pdrep_fo 0 5p
irep_so pdrep_so 0 5p

.control
save v(vcont_f) v(vloop_f) v(vcont_s) v(vloop_s) v(vcont_fo) v(vloop_fo) v(vcont_so) v(vloop_so)
save v(bypass_fo) v(bypass_so)

* DC ERROR
op
let error_f = 1000*(v(vcont_f) - v(vloop_f))
let error_s = 1000*(v(vcont_s) - v(vloop_s))
let worst = error_f
if abs(error_s) > abs(error_f)
  let worst = error_s
end
set error_f_s = $&error_f
set error_s_s = $&error_s
set worst_s = $&worst
let vl = v(vloop_f)
set vloop_s = $&vl

* STEP AT THE OPENING
* VCONT less VLOOP against its value just before FILT rises, the largest within 2 ms after
tran 2u 3m 0 20u
let closed_ok = -1
let open_ok = -1
meas tran closed_ok min v(bypass_fo) from=0.5m to=1m
meas tran open_ok max v(bypass_fo) from=1.1m to=3m
if closed_ok < 2.5 | open_ok > 0.1
  echo "error: the bypass did not open as FILT rose"
  quit 1
end
let dv_f = v(vcont_fo) - v(vloop_fo)
let dv_s = v(vcont_so) - v(vloop_so)
let before_f = 0
let before_s = 0
meas tran before_f find dv_f at=0.99m
meas tran before_s find dv_s at=0.99m
let step_f = 0
let step_s = 0
let low_f = 0
let low_s = 0
let rel_f = dv_f - before_f
let rel_s = dv_s - before_s
meas tran step_f max rel_f from=1m to=3m
meas tran low_f min rel_f from=1m to=3m
meas tran step_s max rel_s from=1m to=3m
meas tran low_s min rel_s from=1m to=3m
if abs(low_f) > abs(step_f)
  let step_f = low_f
end
if abs(low_s) > abs(step_s)
  let step_s = low_s
end
let step_f = 1000*step_f
let step_s = 1000*step_s
let step = step_f
if abs(step_s) > abs(step_f)
  let step = step_s
end

echo "filter_dc_error_mv = $worst_s"
echo "filter_dc_error_array_mv = $error_f_s"
echo "filter_dc_error_column_mv = $error_s_s"
echo "bypass_step_mv = $&step"
echo "bypass_step_array_mv = $&step_f"
echo "bypass_step_column_mv = $&step_s"
echo "vloop_v = $vloop_s"
.endc
.end
