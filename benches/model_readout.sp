model block: readout chain from a driven floating diffusion to the output pair
.include $ROOT/spice/loop.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/spice/controls.spice
.include $ROOT/benches/photodiode.spice
.param fd_top=1.3

* SUPPLIES AND BIAS
vddcol VDDA 0 {vdd}
vddd VDDD 0 {vddd}
xloop PDREP VLOOP VCONT BYPASS VBP VBN VDDA 0 loop
vbypass BYPASS 0 0
xgate_line VCONT VCONT_FAR 0 gate_line
xbias_lines VBP VBN VDDA 0 bias_lines
irep PDREP 0 5p
xrst_ref VRST BYPASS VDDA 0 rst_ref
xnet VRST 0 vrst_net
couts OUTS 0 0.5p
coutr OUTR 0 0.5p

* COLUMN WITH A DRIVEN FD
* The common gates are held off and pixel 0's FD follows vfd0 through 1 kOhm: the reset level at
* each reset sample, and 0 to 1.1 V below it at the signal samples of ten slots after a first slot
* that only settles the sampling capacitors.
* The other rows idle in reset with their rows released. The row starts selected with SHS and XFER
* closed, which charges the sampling capacitors before the first slot.
xcolumn PD0 PD1 PD2 PD3 FD0 FD1 FD2 FD3 CG_OFF RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3
+ SHS SHS_B SHR SHR_B XFER XFER_B VRST OUTS OUTR VBP VBN VDDA 0 column
vcg_off CG_OFF 0 0
vfd0 FD0_DRIVE 0 pwl(0 {fd_top} 0.5u {fd_top} 0.7u {fd_top - 0} 6u {fd_top - 0} 6.2u {fd_top} 14u {fd_top} 14.2u {fd_top - 0} 26u {fd_top - 0} 26.2u {fd_top} 34u {fd_top} 34.2u {fd_top - 0.125} 46u {fd_top - 0.125} 46.2u {fd_top} 54u {fd_top} 54.2u {fd_top - 0.25} 66u {fd_top - 0.25} 66.2u {fd_top} 74u {fd_top} 74.2u {fd_top - 0.375} 86u {fd_top - 0.375} 86.2u {fd_top} 94u {fd_top} 94.2u {fd_top - 0.5} 106u {fd_top - 0.5} 106.2u {fd_top} 114u {fd_top} 114.2u {fd_top - 0.625} 126u {fd_top - 0.625} 126.2u {fd_top} 134u {fd_top} 134.2u {fd_top - 0.75} 146u {fd_top - 0.75} 146.2u {fd_top} 154u {fd_top} 154.2u {fd_top - 0.875} 166u {fd_top - 0.875} 166.2u {fd_top} 174u {fd_top} 174.2u {fd_top - 1.0} 186u {fd_top - 1.0} 186.2u {fd_top} 194u {fd_top} 194.2u {fd_top - 1.1} 206u {fd_top - 1.1} 206.2u {fd_top})
rfd0 FD0_DRIVE FD0 1k
xpd0 PD0 0 photodiode
xpd1 PD1 0 photodiode
xpd2 PD2 0 photodiode
xpd3 PD3 0 photodiode

* SEQUENCE AT LOGIC LEVEL
vsel0 SEL_B_IN0_drive 0 pwl(0 0 12u 0 12.002u {vddd} 22u {vddd} 22.002u 0 32u 0 32.002u {vddd} 42u {vddd} 42.002u 0 52u 0 52.002u {vddd} 62u {vddd} 62.002u 0 72u 0 72.002u {vddd} 82u {vddd} 82.002u 0 92u 0 92.002u {vddd} 102u {vddd} 102.002u 0 112u 0 112.002u {vddd} 122u {vddd} 122.002u 0 132u 0 132.002u {vddd} 142u {vddd} 142.002u 0 152u 0 152.002u {vddd} 162u {vddd} 162.002u 0 172u 0 172.002u {vddd} 182u {vddd} 182.002u 0 192u 0 192.002u {vddd} 202u {vddd} 202.002u 0 212u 0 212.002u {vddd})
rsel0 SEL_B_IN0_drive SEL_B_IN0 50
vrst0 RST_IN0 0 0
vsel1 SEL_B_IN1 0 {vddd}
vsel2 SEL_B_IN2 0 {vddd}
vsel3 SEL_B_IN3 0 {vddd}
vrst1 RST_IN1 0 {vddd}
vrst2 RST_IN2 0 {vddd}
vrst3 RST_IN3 0 {vddd}
vshs SHS_IN_drive 0 pwl(0 {vddd} 1u {vddd} 1.002u 0 4u 0 4.002u {vddd} 5u {vddd} 5.002u 0 24u 0 24.002u {vddd} 25u {vddd} 25.002u 0 44u 0 44.002u {vddd} 45u {vddd} 45.002u 0 64u 0 64.002u {vddd} 65u {vddd} 65.002u 0 84u 0 84.002u {vddd} 85u {vddd} 85.002u 0 104u 0 104.002u {vddd} 105u {vddd} 105.002u 0 124u 0 124.002u {vddd} 125u {vddd} 125.002u 0 144u 0 144.002u {vddd} 145u {vddd} 145.002u 0 164u 0 164.002u {vddd} 165u {vddd} 165.002u 0 184u 0 184.002u {vddd} 185u {vddd} 185.002u 0 204u 0 204.002u {vddd} 205u {vddd} 205.002u 0)
rshs SHS_IN_drive SHS_IN 50
vshr SHR_IN_drive 0 pwl(0 0 10.5u 0 10.502u {vddd} 11.5u {vddd} 11.502u 0 30.5u 0 30.502u {vddd} 31.5u {vddd} 31.502u 0 50.5u 0 50.502u {vddd} 51.5u {vddd} 51.502u 0 70.5u 0 70.502u {vddd} 71.5u {vddd} 71.502u 0 90.5u 0 90.502u {vddd} 91.5u {vddd} 91.502u 0 110.5u 0 110.502u {vddd} 111.5u {vddd} 111.502u 0 130.5u 0 130.502u {vddd} 131.5u {vddd} 131.502u 0 150.5u 0 150.502u {vddd} 151.5u {vddd} 151.502u 0 170.5u 0 170.502u {vddd} 171.5u {vddd} 171.502u 0 190.5u 0 190.502u {vddd} 191.5u {vddd} 191.502u 0 210.5u 0 210.502u {vddd} 211.5u {vddd} 211.502u 0)
rshr SHR_IN_drive SHR_IN 50
vxfer XFER_IN_drive 0 pwl(0 {vddd} 1u {vddd} 1.002u 0 12.5u 0 12.502u {vddd} 23.5u {vddd} 23.502u 0 32.5u 0 32.502u {vddd} 43.5u {vddd} 43.502u 0 52.5u 0 52.502u {vddd} 63.5u {vddd} 63.502u 0 72.5u 0 72.502u {vddd} 83.5u {vddd} 83.502u 0 92.5u 0 92.502u {vddd} 103.5u {vddd} 103.502u 0 112.5u 0 112.502u {vddd} 123.5u {vddd} 123.502u 0 132.5u 0 132.502u {vddd} 143.5u {vddd} 143.502u 0 152.5u 0 152.502u {vddd} 163.5u {vddd} 163.502u 0 172.5u 0 172.502u {vddd} 183.5u {vddd} 183.502u 0 192.5u 0 192.502u {vddd} 203.5u {vddd} 203.502u 0 212.5u 0 212.502u {vddd} 223.5u {vddd} 223.502u 0)
rxfer XFER_IN_drive XFER_IN 50

* LEVEL SHIFTERS AND LINE LOADS
xcontrols RST_IN0 RST_IN1 RST_IN2 RST_IN3 SEL_B_IN0 SEL_B_IN1 SEL_B_IN2 SEL_B_IN3 SHS_IN SHR_IN XFER_IN
+ RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B VDDD VDDA 0 controls
xline_loads RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B 0 control_loads

.save v(FD0) v(xcolumn.COL) v(xcolumn.CS1) v(xcolumn.CR1) v(OUTS) v(OUTR)

.control
tran 10n 225u
* SAMPLES OF EACH SLOT
* FD and COL just before each sampling switch opens, the sampling capacitors just after it, and
* the output pair after XFER has opened.
let slot = 0
while slot < 11
  let start = 2e-6 + 20e-6*slot
  let t_shs = start + 2.99e-6
  let t_cs = start + 3.3e-6
  let t_shr = start + 9.49e-6
  let t_cr = start + 9.8e-6
  let t_out = start + 21.9e-6
  let fd_sig = -99
  let col_sig = -99
  let held_s = -99
  let fd_rst = -99
  let col_rst = -99
  let held_r = -99
  let sample_s = -99
  let sample_r = -99
  meas tran fd_sig find v(FD0) at=$&t_shs
  meas tran col_sig find v(xcolumn.COL) at=$&t_shs
  meas tran held_s find v(xcolumn.CS1) at=$&t_cs
  meas tran fd_rst find v(FD0) at=$&t_shr
  meas tran col_rst find v(xcolumn.COL) at=$&t_shr
  meas tran held_r find v(xcolumn.CR1) at=$&t_cr
  meas tran sample_s find v(OUTS) at=$&t_out
  meas tran sample_r find v(OUTR) at=$&t_out
  echo "readout_slot $&slot $&fd_sig $&col_sig $&held_s $&fd_rst $&col_rst $&held_r $&sample_s $&sample_r"
  let slot = slot + 1
end
.endc
.end
