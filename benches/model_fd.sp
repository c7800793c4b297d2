model block: floating-diffusion capacitance, reset level and select steps of the drawn pixel
.include $ROOT/spice/loop.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/photodiode.spice

* SUPPLIES AND BIAS
vdd VDDA 0 {vdd}
vddd_source VDDD_PAD 0 {vddd}
rddd VDDD_PAD VDDD 50
xloop PDREP VLOOP VCONT BYPASS VBP VBN VDDA 0 loop
vbypass BYPASS 0 0
xgate_line VCONT VCONT_FAR 0 gate_line
xbias_lines VBP VBN VDDA 0 bias_lines
irep PDREP 0 5p

* RESET REFERENCE ON THE ARRAY'S VRST NET
xreference VRST BYPASS VDDA 0 rst_ref
xnet VRST 0 vrst_net

* INTEGRATING PIXEL
* Its row stays selected and its photocurrent is constant from the operating point, so after the
* reset falls at 2 us the FD integrates 4 pA through the common gate down its whole swing.
xpixel PD FD VCONT_FAR RST SEL_ON VRST COL VDDA 0 pixel
vsel_on SEL_ON 0 0
xpd PD 0 photodiode
ipd PD 0 4p
xload COL VBP VDDA col_load
ccol COL 0 3p

* DARK PIXEL
* Its common gate is held off. Reset C falls at 2 us and reset D at 84 us, each in the slot's timing:
* the row released 2.5 us after RST falls, selected again 70 us (C) or 390 us (D) later and sampled
* 3 us after that.
xdark PD_DARK FD_DARK CG_OFF RST SEL_B VRST COL_DARK VDDA 0 pixel
vcg_off CG_OFF 0 0
xpd_dark PD_DARK 0 photodiode
xload_dark COL_DARK VBP VDDA col_load
ccol_dark COL_DARK 0 3p

* CONTROLS THROUGH LEVEL SHIFTERS
vrst_drive RST_IN_DRIVE 0 pwl(0 {vddd} 2u {vddd} 2.002u 0 80u 0 80.002u {vddd} 84u {vddd} 84.002u 0)
rrst RST_IN_DRIVE RST_IN 50
xls_rst RST_IN RST_SHIFTED rst_b VDDD VDDA 0 ls
crst RST_SHIFTED 0 1.5p
vsel_drive SEL_IN_DRIVE 0 pwl(0 0 4.5u 0 4.502u {vddd} 74.5u {vddd} 74.502u 0 86.5u 0 86.502u {vddd}
+ 476.5u {vddd} 476.502u 0)
rsel SEL_IN_DRIVE SEL_IN 50
xls_sel SEL_IN SEL_B sel VDDD VDDA 0 ls
csel SEL_B 0 3p

* The integrating pixel takes reset A alone, so its reset line falls at 2 us and stays low.
vrst_a RST_A_DRIVE 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
rrst_a RST_A_DRIVE RST_A_IN 50
xls_rst_a RST_A_IN RST rst_a_b VDDD VDDA 0 ls
crst_a RST 0 1.5p

.save v(FD) v(PD) v(FD_DARK) v(VRST)

.control
tran 10n 900u 0 50n
meas tran vrst find v(VRST) at=4u
meas tran pd_start find v(PD) at=4u
meas tran pd_end find v(PD) at=890u
meas tran dark_reset_c find v(FD_DARK) at=4.4u
meas tran dark_released find v(FD_DARK) at=6.5u
meas tran dark_signal_c find v(FD_DARK) at=77.5u
meas tran dark_reset_d find v(FD_DARK) at=86.4u
meas tran dark_signal_d find v(FD_DARK) at=479.5u
let fd_reset = dark_reset_c
if fd_reset < 0.8 | fd_reset > 2.0
  echo "error: FD after reset at $&fd_reset V"
  quit 1
end
let select_step = dark_released - dark_reset_c
let dark_short = dark_signal_c - dark_reset_c
let dark_long = dark_signal_d - dark_reset_d
let pd_drift = pd_end - pd_start
echo "fd_reset_v = $&fd_reset"
echo "vrst_v = $&vrst"
echo "select_step_v = $&select_step"
echo "dark_cycle_70us_v = $&dark_short"
echo "dark_cycle_390us_v = $&dark_long"
echo "pd_drift_v = $&pd_drift"
echo "ramp_current_a = 4e-12"
linearize v(FD)
wrdata fd_ramp.data v(FD)
.endc
.end
