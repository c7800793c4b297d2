reset_supply: floating-diffusion reset level against VDDA, statically and 20 us after a 100 mV step
.include $ROOT/spice/loop.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/photodiode.spice
.csparam vdd={vdd}

* SUPPLIES
* One VDDA for the whole IP. vstep adds 100 mV with a 1 us edge at 12 us, and vref_meter only
* measures rst_ref's supply current.
vdda VDDA_BASE 0 {vdd}
vstep VDDA VDDA_BASE pwl(0 0 12u 0 13u 0.1)
vref_meter VDDA VDDA_REF 0
vddd VDDD 0 {vddd}

* RESET REFERENCE ON THE ARRAY'S VRST NET
xref VRST BYPASS VDDA_REF 0 rst_ref
xnet VRST 0 vrst_net
xrow VRST RST FD_ROW 0 vrst_row

* LOOP, GATE LINE AND BIAS LINES
xloop PDREP VLOOP VCONT BYPASS VBP VBN VDDA 0 loop
vbypass BYPASS 0 0
xgate_line VCONT VCONT_FAR 0 gate_line
xbias_lines VBP VBN VDDA 0 bias_lines
irep PDREP 0 5p

* PIXEL AND COLUMN LOAD
* The drawn pixel carries its own FD plate, and ccol stands for the rest of the column line.
xpixel PD FD VCONT_FAR RST SEL_B VRST COL VDDA 0 pixel
xpd PD 0 photodiode
ipd PD 0 1p
xload COL VBP VDDA col_load
ccol COL 0 3p

* CONTROLS THROUGH LEVEL SHIFTERS
* The row is selected at 1 us and stays selected. RST is held from the operating point and falls at
* 6 us (reset A), then rises at 28 us and falls at 32 us (reset B, 20 us after the step starts).
vsel_drive SEL_IN_DRIVE 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
rsel SEL_IN_DRIVE SEL_IN 50
xls_sel SEL_IN SEL_B sel VDDD VDDA 0 ls
csel SEL_B 0 3p
vrst_drive RST_IN_DRIVE 0 pwl(0 {vddd} 6u {vddd} 6.002u 0 28u 0 28.002u {vddd} 32u {vddd} 32.002u 0)
rrst RST_IN_DRIVE RST_IN 50
xls_rst RST_IN RST rst_b VDDD VDDA 0 ls
crst RST 0 1.5p

.save v(FD) v(VRST) v(PD) v(VCONT) i(vref_meter)

.control
* STEP AT THE CORNER'S VDDA
tran 2n 36u
meas tran fd_a find v(FD) at=8u
meas tran fd_b find v(FD) at=34u
meas tran vrst_a find v(VRST) at=5.9u
meas tran vrst_b find v(VRST) at=31.9u
meas tran pd_a find v(PD) at=8u
meas tran vcont_a find v(VCONT) at=8u
meas tran iref avg i(vref_meter) from=0.5u to=5.5u
let pref = 1e6*vdd*iref
let pd_mv = 1000*pd_a
set fd_a = "$&fd_a"
set fd_b = "$&fd_b"
set vrst_a = "$&vrst_a"
set vrst_b = "$&vrst_b"
set pd_mv = "$&pd_mv"
set vcont_a = "$&vcont_a"
set pref = "$&pref"

* SAME SEQUENCE WITHOUT THE STEP
alter @vstep[pwl] = [ 0 0 36u 0 ]
tran 2n 36u
meas tran fd_b0 find v(FD) at=34u
meas tran vrst_b0 find v(VRST) at=31.9u
set fd_b0 = "$&fd_b0"
set vrst_b0 = "$&vrst_b0"

* STATIC, FROM THE OPERATING POINT AT VDDA + 0.1 V
let vdd_high = vdd + 0.1
alter vdda dc = $&vdd_high
tran 2n 10u
meas tran fd_a1 find v(FD) at=8u
meas tran vrst_a1 find v(VRST) at=5.9u

* A reset that did not reach the FD, or a reference far off its level, voids the run.
let pedestal = $vrst_a - $fd_a
if (pedestal < 0.05) | (pedestal > 0.4) | ($vrst_a < 1.2) | ($vrst_a > 1.8)
  echo "reset_supply: no valid reset, VRST $vrst_a V, FD $fd_a V"
  quit 1
end

let static = (fd_a1 - $fd_a)/0.1
let step = ($fd_b - $fd_b0)/0.1
if abs(static) >= abs(step)
  let worst = static
else
  let worst = step
end
let vrst_static = (vrst_a1 - $vrst_a)/0.1
let vrst_step = ($vrst_b - $vrst_b0)/0.1
let pedestal = 1000*pedestal
let repeat = 1000*($fd_b0 - $fd_a)
echo "fd_reset_level_v = $fd_a"
echo "reset_supply_sensitivity_v_per_v = $&worst"
echo "reset_supply_static_v_per_v = $&static"
echo "reset_supply_step_v_per_v = $&step"
echo "vrst_v = $vrst_a"
echo "vrst_static_v_per_v = $&vrst_static"
echo "vrst_step_v_per_v = $&vrst_step"
echo "reset_pedestal_mv = $&pedestal"
echo "fd_repeat_mv = $&repeat"
echo "pd_mv = $pd_mv"
echo "vcont_v = $vcont_a"
echo "rst_ref_power_uw = $pref"
.endc
.end
