rst_ref_startup: reset reference on supply ramps of 10 us, 0.5 ms and 5 ms
.include $ROOT/spice/array_loads.spice
.csparam vdd={vdd}

* THREE REFERENCES, ONE RAMP EACH, ON THE ARRAY'S VRST NET
va VDDA_A 0 pwl(0 0 10u {vdd})
vb VDDA_B 0 pwl(0 0 0.5m {vdd})
vc VDDA_C 0 pwl(0 0 5m {vdd})
xref_a VRST_A BYPASS_A VDDA_A 0 rst_ref
xref_b VRST_B BYPASS_B VDDA_B 0 rst_ref
xref_c VRST_C BYPASS_C VDDA_C 0 rst_ref
xnet_a VRST_A 0 vrst_net
xnet_b VRST_B 0 vrst_net
xnet_c VRST_C 0 vrst_net

* BYPASS THROUGH THE LEVEL SHIFTERS
* The sequencer holds BYPASS closed in reset and through its 20 ms settle count. The count is taken
* from the start of each ramp, the earliest release, and the run goes on 5 ms past it.
vddd VDDD 0 {vddd}
vbypass_drive BYPASS_DRIVE 0 pwl(0 {vddd} 20m {vddd} 20.00001m 0)
rbypass BYPASS_DRIVE BYPASS_IN 50
xls_a BYPASS_IN BYPASS_A BYPASS_B_A VDDD VDDA_A 0 ls
xls_b BYPASS_IN BYPASS_B BYPASS_B_B VDDD VDDA_B 0 ls
xls_c BYPASS_IN BYPASS_C BYPASS_B_C VDDD VDDA_C 0 ls

* OPERATING POINT AT FULL SUPPLY
* The settled error of each ramp is taken against this copy, its bypass open.
vd VDDA_D 0 {vdd}
xref_d VRST_D 0 VDDA_D 0 rst_ref
xnet_d VRST_D 0 vrst_net

.control
save v(vrst_a) v(vrst_b) v(vrst_c) v(vrst_d) v(bypass_a)
tran 10u 25m 0 10u
let n = length(time) - 1
let vfinal = v(vrst_d)[n]
meas tran bypass_on find v(bypass_a) at=19m
meas tran bypass_off find v(bypass_a) at=21m
if (bypass_on < vdd - 0.1) | (bypass_off > 0.1)
  echo "rst_ref_startup: BYPASS did not follow its drive"
  quit 1
end

* START: VRST WITHIN 1 MV OF ITS SETTLED VALUE FOR GOOD
let ea = abs(v(vrst_a) - vfinal)
let eb = abs(v(vrst_b) - vfinal)
let ec = abs(v(vrst_c) - vfinal)
meas tran ta when ea=1m fall=last
meas tran tb when eb=1m fall=last
meas tran tc when ec=1m fall=last
meas tran peak_a max v(vrst_a)
meas tran peak_c max v(vrst_c)
meas tran before_a find v(vrst_a) at=19.9m
meas tran after_a find v(vrst_a) at=25m

let sa = 1000*ta
let sb = 1000*tb
let sc = 1000*tc
let start = max(max(sa, sb), sc)
let erra = 1000*(v(vrst_a)[n] - vfinal)
let errb = 1000*(v(vrst_b)[n] - vfinal)
let errc = 1000*(v(vrst_c)[n] - vfinal)
let errmax = 1000*max(max(abs(erra), abs(errb)), abs(errc))
let release = 1e6*(after_a - before_a)
echo "rst_ref_start_ms = $&start"
echo "rst_ref_start_10us_ms = $&sa"
echo "rst_ref_start_500us_ms = $&sb"
echo "rst_ref_start_5ms_ms = $&sc"
echo "vrst_settled_error_uv = $&errmax"
echo "vrst_error_10us_mv = $&erra"
echo "vrst_error_500us_mv = $&errb"
echo "vrst_error_5ms_mv = $&errc"
echo "bypass_release_step_uv = $&release"
echo "vrst_v = $&vfinal"
echo "vrst_peak_10us_v = $&peak_a"
echo "vrst_peak_5ms_v = $&peak_c"
.endc
.end
