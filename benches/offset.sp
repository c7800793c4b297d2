column offset after double sampling, one dark read
.include $ROOT/spice/loop.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/spice/controls.spice
.include $ROOT/benches/photodiode.spice
.csparam vdd={vdd}

* SUPPLIES
vddcol VDDA 0 {vdd}
vddref VDDA_REF 0 {vdd}
vddbias VDDA_BIAS 0 {vdd}
vddls VDDA_LS 0 {vdd}

* LOOP, GATE LINE AND BIAS LINES
* The column hangs at the far end of the gate line, as in the IP.
xloop PDREP VLOOP VCONT_NEAR BYPASS VBP VBN VDDA_BIAS 0 loop
vbypass BYPASS 0 0
xgate_line VCONT_NEAR VCONT 0 gate_line
xbias_lines VBP VBN VDDA_BIAS 0 bias_lines
irep PDREP 0 5p

* DEVICE UNDER TEST
xcolumn PD0 PD1 PD2 PD3 FD0 FD1 FD2 FD3 VCONT RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3
+ SHS SHS_B SHR SHR_B XFER XFER_B VRST OUTS OUTR VBP VBN VDDA 0 column
xrst_ref VRST BYPASS VDDA_REF 0 rst_ref
couts OUTS 0 0.5p
coutr OUTR 0 0.5p

* PHOTODIODES
* Constant photocurrents from the operating point, so an exposure is set by its integration time alone.
xpd0 PD0 0 photodiode
xpd1 PD1 0 photodiode
xpd2 PD2 0 photodiode
xpd3 PD3 0 photodiode
ipd1 PD1 0 4p
ipd2 PD2 0 4p
ipd3 PD3 0 4p

* Pixel 0 is dark. Its flush read starts a 15.5 us exposure, so the read pair differs by the
* column's own offset alone.
* SEQUENCE AT LOGIC LEVEL
vsel0 SEL_B_IN0_drive 0 pwl(0 {vddd} 5u {vddd} 5.002u 0 14.5u 0 14.502u {vddd} 25u {vddd} 25.002u 0 34.5u 0 34.502u {vddd})
rsel0 SEL_B_IN0_drive SEL_B_IN0 50
vrst0 RST_IN0_drive 0 pwl(0 {vddd} 12.5u {vddd} 12.502u 0 28.5u 0 28.502u {vddd} 32.5u {vddd} 32.502u 0 44.8u 0 44.802u {vddd} 10000u {vddd} 10000.002u 0)
rrst0 RST_IN0_drive RST_IN0 50
vsel1 SEL_B_IN1_drive 0 pwl(0 {vddd})
rsel1 SEL_B_IN1_drive SEL_B_IN1 50
vrst1 RST_IN1_drive 0 {vddd}
rrst1 RST_IN1_drive RST_IN1 50
vsel2 SEL_B_IN2_drive 0 pwl(0 {vddd})
rsel2 SEL_B_IN2_drive SEL_B_IN2 50
vrst2 RST_IN2_drive 0 {vddd}
rrst2 RST_IN2_drive RST_IN2 50
vsel3 SEL_B_IN3_drive 0 pwl(0 {vddd})
rsel3 SEL_B_IN3_drive SEL_B_IN3 50
vrst3 RST_IN3_drive 0 {vddd}
rrst3 RST_IN3_drive RST_IN3 50
vshs SHS_IN_drive 0 pwl(0 0 7u 0 7.002u {vddd} 8u {vddd} 8.002u 0 27u 0 27.002u {vddd} 28u {vddd} 28.002u 0)
rshs SHS_IN_drive SHS_IN 50
vshr SHR_IN_drive 0 pwl(0 0 13u 0 13.002u {vddd} 14u {vddd} 14.002u 0 33u 0 33.002u {vddd} 34u {vddd} 34.002u 0)
rshr SHR_IN_drive SHR_IN 50
vxfer XFER_IN_drive 0 pwl(0 0 15u 0 15.002u {vddd} 24.5u {vddd} 24.502u 0 35u 0 35.002u {vddd} 44.5u {vddd} 44.502u 0)
rxfer XFER_IN_drive XFER_IN 50

* LEVEL SHIFTERS AND LINE LOADS
vddd VDDD 0 {vddd}
xcontrols RST_IN0 RST_IN1 RST_IN2 RST_IN3 SEL_B_IN0 SEL_B_IN1 SEL_B_IN2 SEL_B_IN3 SHS_IN SHR_IN XFER_IN
+ RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B VDDD VDDA_LS 0 controls
xline_loads RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B 0 control_loads

* OTHER COLUMNS OF EACH ROW
* Their FDs are discharged by 1.0 V before each reset after the first, so each such reset draws a
* full row's charge from VRST.
xnet VRST 0 vrst_net
xrow0 VRST RST0 FD_ROW0 0 vrst_row
irow0 FD_ROW0 0 pwl(0 0 13u 0 13.01u 76.5n 23u 76.5n 23.01u 0)
xrow1 VRST RST1 FD_ROW1 0 vrst_row
xrow2 VRST RST2 FD_ROW2 0 vrst_row
xrow3 VRST RST3 FD_ROW3 0 vrst_row

.save v(OUTS) v(OUTR) v(xcolumn.CS1) v(xcolumn.CR1) v(FD0) v(VCONT) v(PD1)

.control
tran 10n 45u
meas tran pair find v(OUTR) at=44.8u
meas tran pair_s find v(OUTS) at=44.8u
meas tran first_r find v(xcolumn.CR1) at=34.3u
meas tran first_s find v(xcolumn.CS1) at=34.3u
meas tran fd_sig find v(FD0) at=27.9u
meas tran fd_rst find v(FD0) at=33.9u
meas tran vcont find v(VCONT) at=27.9u
meas tran pd_lit find v(PD1) at=27.9u
let offset = 1000*(pair - pair_s)
let sampled = 1000*(first_r - first_s)
let second = offset - sampled
let fd_step = 1000*(fd_rst - fd_sig)
echo "offset_mv = $&offset"
echo "dds_offset_mv = $&sampled"
echo "buf2_offset_mv = $&second"
echo "fd_step_mv = $&fd_step"
let pd_lit_mv = 1000*pd_lit
echo "vcont_v = $&vcont"
echo "pd_4pa_mv = $&pd_lit_mv"
.endc
.end
