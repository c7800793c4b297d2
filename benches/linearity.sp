linearity of the column chain over eight exposures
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
ipd0 PD0 0 18.5p
ipd1 PD1 0 18.5p
ipd2 PD2 0 18.5p
ipd3 PD3 0 18.5p

* Reads sit on a 20 us slot grid. Each row is flushed once and then read twice, so that the eight
* exposures are 20 k - 4.5 us for k = 1 to 8 (0.1 V to 1.0 V at the FD) and no two reads share a slot.
* SEQUENCE AT LOGIC LEVEL
vsel0 SEL_B_IN0_drive 0 pwl(0 {vddd} 5u {vddd} 5.002u 0 14.5u 0 14.502u {vddd} 25u {vddd} 25.002u 0 34.5u 0 34.502u {vddd} 185u {vddd} 185.002u 0 194.5u 0 194.502u {vddd})
rsel0 SEL_B_IN0_drive SEL_B_IN0 50
vrst0 RST_IN0_drive 0 pwl(0 {vddd} 12.5u {vddd} 12.502u 0 28.5u 0 28.502u {vddd} 32.5u {vddd} 32.502u 0 188.5u 0 188.502u {vddd} 192.5u {vddd} 192.502u 0 204.8u 0 204.802u {vddd} 10000u {vddd} 10000.002u 0)
rrst0 RST_IN0_drive RST_IN0 50
vsel1 SEL_B_IN1_drive 0 pwl(0 {vddd} 45u {vddd} 45.002u 0 54.5u 0 54.502u {vddd} 85u {vddd} 85.002u 0 94.5u 0 94.502u {vddd} 225u {vddd} 225.002u 0 234.5u 0 234.502u {vddd})
rsel1 SEL_B_IN1_drive SEL_B_IN1 50
vrst1 RST_IN1_drive 0 pwl(0 {vddd} 52.5u {vddd} 52.502u 0 88.5u 0 88.502u {vddd} 92.5u {vddd} 92.502u 0 228.5u 0 228.502u {vddd} 232.5u {vddd} 232.502u 0 244.8u 0 244.802u {vddd} 10000u {vddd} 10000.002u 0)
rrst1 RST_IN1_drive RST_IN1 50
vsel2 SEL_B_IN2_drive 0 pwl(0 {vddd} 65u {vddd} 65.002u 0 74.5u 0 74.502u {vddd} 125u {vddd} 125.002u 0 134.5u 0 134.502u {vddd} 245u {vddd} 245.002u 0 254.5u 0 254.502u {vddd})
rsel2 SEL_B_IN2_drive SEL_B_IN2 50
vrst2 RST_IN2_drive 0 pwl(0 {vddd} 72.5u {vddd} 72.502u 0 128.5u 0 128.502u {vddd} 132.5u {vddd} 132.502u 0 248.5u 0 248.502u {vddd} 252.5u {vddd} 252.502u 0 264.8u 0 264.802u {vddd} 10000u {vddd} 10000.002u 0)
rrst2 RST_IN2_drive RST_IN2 50
vsel3 SEL_B_IN3_drive 0 pwl(0 {vddd} 105u {vddd} 105.002u 0 114.5u 0 114.502u {vddd} 205u {vddd} 205.002u 0 214.5u 0 214.502u {vddd} 285u {vddd} 285.002u 0 294.5u 0 294.502u {vddd})
rsel3 SEL_B_IN3_drive SEL_B_IN3 50
vrst3 RST_IN3_drive 0 pwl(0 {vddd} 112.5u {vddd} 112.502u 0 208.5u 0 208.502u {vddd} 212.5u {vddd} 212.502u 0 288.5u 0 288.502u {vddd} 292.5u {vddd} 292.502u 0 304.8u 0 304.802u {vddd} 10000u {vddd} 10000.002u 0)
rrst3 RST_IN3_drive RST_IN3 50
vshs SHS_IN_drive 0 pwl(0 0 7u 0 7.002u {vddd} 8u {vddd} 8.002u 0 27u 0 27.002u {vddd} 28u {vddd} 28.002u 0 47u 0 47.002u {vddd} 48u {vddd} 48.002u 0 67u 0 67.002u {vddd} 68u {vddd} 68.002u 0 87u 0 87.002u {vddd} 88u {vddd} 88.002u 0 107u 0 107.002u {vddd} 108u {vddd} 108.002u 0 127u 0 127.002u {vddd} 128u {vddd} 128.002u 0 187u 0 187.002u {vddd} 188u {vddd} 188.002u 0 207u 0 207.002u {vddd} 208u {vddd} 208.002u 0 227u 0 227.002u {vddd} 228u {vddd} 228.002u 0 247u 0 247.002u {vddd} 248u {vddd} 248.002u 0 287u 0 287.002u {vddd} 288u {vddd} 288.002u 0)
rshs SHS_IN_drive SHS_IN 50
vshr SHR_IN_drive 0 pwl(0 0 13u 0 13.002u {vddd} 14u {vddd} 14.002u 0 33u 0 33.002u {vddd} 34u {vddd} 34.002u 0 53u 0 53.002u {vddd} 54u {vddd} 54.002u 0 73u 0 73.002u {vddd} 74u {vddd} 74.002u 0 93u 0 93.002u {vddd} 94u {vddd} 94.002u 0 113u 0 113.002u {vddd} 114u {vddd} 114.002u 0 133u 0 133.002u {vddd} 134u {vddd} 134.002u 0 193u 0 193.002u {vddd} 194u {vddd} 194.002u 0 213u 0 213.002u {vddd} 214u {vddd} 214.002u 0 233u 0 233.002u {vddd} 234u {vddd} 234.002u 0 253u 0 253.002u {vddd} 254u {vddd} 254.002u 0 293u 0 293.002u {vddd} 294u {vddd} 294.002u 0)
rshr SHR_IN_drive SHR_IN 50
vxfer XFER_IN_drive 0 pwl(0 0 15u 0 15.002u {vddd} 24.5u {vddd} 24.502u 0 35u 0 35.002u {vddd} 44.5u {vddd} 44.502u 0 55u 0 55.002u {vddd} 64.5u {vddd} 64.502u 0 75u 0 75.002u {vddd} 84.5u {vddd} 84.502u 0 95u 0 95.002u {vddd} 104.5u {vddd} 104.502u 0 115u 0 115.002u {vddd} 124.5u {vddd} 124.502u 0 135u 0 135.002u {vddd} 144.5u {vddd} 144.502u 0 195u 0 195.002u {vddd} 204.5u {vddd} 204.502u 0 215u 0 215.002u {vddd} 224.5u {vddd} 224.502u 0 235u 0 235.002u {vddd} 244.5u {vddd} 244.502u 0 255u 0 255.002u {vddd} 264.5u {vddd} 264.502u 0 295u 0 295.002u {vddd} 304.5u {vddd} 304.502u 0)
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
irow0 FD_ROW0 0 pwl(0 0 13u 0 13.01u 76.5n 23u 76.5n 23.01u 0 173u 0 173.01u 76.5n 183u 76.5n 183.01u 0)
xrow1 VRST RST1 FD_ROW1 0 vrst_row
irow1 FD_ROW1 0 pwl(0 0 73u 0 73.01u 76.5n 83u 76.5n 83.01u 0 213u 0 213.01u 76.5n 223u 76.5n 223.01u 0)
xrow2 VRST RST2 FD_ROW2 0 vrst_row
irow2 FD_ROW2 0 pwl(0 0 113u 0 113.01u 76.5n 123u 76.5n 123.01u 0 233u 0 233.01u 76.5n 243u 76.5n 243.01u 0)
xrow3 VRST RST3 FD_ROW3 0 vrst_row
irow3 FD_ROW3 0 pwl(0 0 193u 0 193.01u 76.5n 203u 76.5n 203.01u 0 273u 0 273.01u 76.5n 283u 76.5n 283.01u 0)

.save v(OUTS) v(OUTR) v(FD0) v(FD1) v(FD2) v(FD3) v(VCONT) v(PD0) v(PD1) v(PD2) v(PD3)

.control
tran 10n 305u
let dout = v(OUTR) - v(OUTS)

* EXPOSURE READS
meas tran sig1 find v(FD0) at=27.9u
meas tran rst1 find v(FD0) at=13.9u
meas tran out1 find dout at=44.8u
meas tran sig2 find v(FD1) at=87.9u
meas tran rst2 find v(FD1) at=53.9u
meas tran out2 find dout at=104.8u
meas tran sig3 find v(FD2) at=127.9u
meas tran rst3 find v(FD2) at=73.9u
meas tran out3 find dout at=144.8u
meas tran sig8 find v(FD0) at=187.9u
meas tran rst8 find v(FD0) at=33.9u
meas tran out8 find dout at=204.8u
meas tran sig5 find v(FD3) at=207.9u
meas tran rst5 find v(FD3) at=113.9u
meas tran out5 find dout at=224.8u
meas tran sig7 find v(FD1) at=227.9u
meas tran rst7 find v(FD1) at=93.9u
meas tran out7 find dout at=244.8u
meas tran sig6 find v(FD2) at=247.9u
meas tran rst6 find v(FD2) at=133.9u
meas tran out6 find dout at=264.8u
meas tran sig4 find v(FD3) at=287.9u
meas tran rst4 find v(FD3) at=213.9u
meas tran out4 find dout at=304.8u

* LOOP AND PHOTODIODES
meas tran vcont find v(VCONT) at=300u
let pd_high = max(max(vecmax(v(PD0)), vecmax(v(PD1))), max(vecmax(v(PD2)), vecmax(v(PD3))))
let pd_low = min(min(vecmin(v(PD0)), vecmin(v(PD1))), min(vecmin(v(PD2)), vecmin(v(PD3))))

* BEST-FIT LINE
let electrons = vector(8)
let outputs = vector(8)
let swings = vector(8)
let electrons[0] = 18.5e-12*15.5e-6/1.602177e-19
let electrons[1] = 18.5e-12*35.5e-6/1.602177e-19
let electrons[2] = 18.5e-12*55.5e-6/1.602177e-19
let electrons[3] = 18.5e-12*75.5e-6/1.602177e-19
let electrons[4] = 18.5e-12*95.5e-6/1.602177e-19
let electrons[5] = 18.5e-12*115.5e-6/1.602177e-19
let electrons[6] = 18.5e-12*135.5e-6/1.602177e-19
let electrons[7] = 18.5e-12*155.5e-6/1.602177e-19
let outputs[0] = out1
let swings[0] = rst1 - sig1
let outputs[1] = out2
let swings[1] = rst2 - sig2
let outputs[2] = out3
let swings[2] = rst3 - sig3
let outputs[3] = out4
let swings[3] = rst4 - sig4
let outputs[4] = out5
let swings[4] = rst5 - sig5
let outputs[5] = out6
let swings[5] = rst6 - sig6
let outputs[6] = out7
let swings[6] = rst7 - sig7
let outputs[7] = out8
let swings[7] = rst8 - sig8
let mean_e = mean(electrons)
let mean_out = mean(outputs)
let slope = mean((electrons - mean_e)*(outputs - mean_out))/mean((electrons - mean_e)*(electrons - mean_e))
let residuals = outputs - mean_out - slope*(electrons - mean_e)
let deviation = vecmax(abs(residuals))
let gain = (outputs[7] - outputs[0])/(swings[7] - swings[0])
let inl = 100*deviation/gain/1.0

* SPLIT BETWEEN THE FD AND THE READOUT
let mean_swing = mean(swings)
let fd_slope = mean((electrons - mean_e)*(swings - mean_swing))/mean((electrons - mean_e)*(electrons - mean_e))
let fd_residuals = swings - mean_swing - fd_slope*(electrons - mean_e)
let inl_fd = 100*vecmax(abs(fd_residuals))/1.0
let chain_slope = mean((swings - mean_swing)*(outputs - mean_out))/mean((swings - mean_swing)*(swings - mean_swing))
let chain_residuals = outputs - mean_out - chain_slope*(swings - mean_swing)
let inl_chain = 100*vecmax(abs(chain_residuals))/chain_slope/1.0
if (swings[7] - swings[0]) < 0.5
  echo "error: the exposures did not span the floating diffusion swing"
  quit 1
end
let deviation_mv = 1000*deviation
let slope_uv = 1e6*slope
let top = rst8
let bottom = sig8
let span = swings[7]
echo "inl_pct = $&inl"
echo "inl_deviation_mv = $&deviation_mv"
echo "inl_fd_pct = $&inl_fd"
echo "inl_readout_pct = $&inl_chain"
echo "chain_gain = $&gain"
echo "slope_uv_per_e = $&slope_uv"
echo "fd_top_v = $&top"
echo "fd_bottom_v = $&bottom"
echo "fd_span_v = $&span"
let point = 0
while point < 8
  let point_e = electrons[point]
  let point_mv = 1000*outputs[point]
  echo "exposure_e_$&point = $&point_e"
  echo "output_mv_$&point = $&point_mv"
  let point = point + 1
end
if abs(pd_high) >= abs(pd_low)
  let pd_worst = 1000*pd_high
else
  let pd_worst = 1000*pd_low
end
echo "vcont_v = $&vcont"
echo "pd_exposure_mv = $&pd_worst"
.endc
.end
