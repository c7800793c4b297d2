conversion gain of the column chain at two exposures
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
ipd0 PD0 0 4p
ipd1 PD1 0 4p
ipd2 PD2 0 4p
ipd3 PD3 0 4p

* A flush read starts each exposure from a reset taken with the row selected, as in a frame.
* SEQUENCE AT LOGIC LEVEL
vsel0 SEL_B_IN0_drive 0 pwl(0 {vddd} 5u {vddd} 5.002u 0 14.5u 0 14.502u {vddd} 89.5u {vddd} 89.502u 0 99.0u 0 99.002u {vddd})
rsel0 SEL_B_IN0_drive SEL_B_IN0 50
vrst0 RST_IN0_drive 0 pwl(0 {vddd} 12.5u {vddd} 12.502u 0 93.0u 0 93.002u {vddd} 97.0u {vddd} 97.002u 0 109.3u 0 109.302u {vddd} 10000u {vddd} 10000.002u 0)
rrst0 RST_IN0_drive RST_IN0 50
vsel1 SEL_B_IN1_drive 0 pwl(0 {vddd} 25u {vddd} 25.002u 0 34.5u 0 34.502u {vddd} 429.5u {vddd} 429.502u 0 439.0u 0 439.002u {vddd})
rsel1 SEL_B_IN1_drive SEL_B_IN1 50
vrst1 RST_IN1_drive 0 pwl(0 {vddd} 32.5u {vddd} 32.502u 0 433.0u 0 433.002u {vddd} 437.0u {vddd} 437.002u 0 449.3u 0 449.302u {vddd} 10000u {vddd} 10000.002u 0)
rrst1 RST_IN1_drive RST_IN1 50
vsel2 SEL_B_IN2_drive 0 pwl(0 {vddd})
rsel2 SEL_B_IN2_drive SEL_B_IN2 50
vrst2 RST_IN2_drive 0 {vddd}
rrst2 RST_IN2_drive RST_IN2 50
vsel3 SEL_B_IN3_drive 0 pwl(0 {vddd})
rsel3 SEL_B_IN3_drive SEL_B_IN3 50
vrst3 RST_IN3_drive 0 {vddd}
rrst3 RST_IN3_drive RST_IN3 50
vshs SHS_IN_drive 0 pwl(0 0 7u 0 7.002u {vddd} 8u {vddd} 8.002u 0 27u 0 27.002u {vddd} 28u {vddd} 28.002u 0 91.5u 0 91.502u {vddd} 92.5u {vddd} 92.502u 0 431.5u 0 431.502u {vddd} 432.5u {vddd} 432.502u 0)
rshs SHS_IN_drive SHS_IN 50
vshr SHR_IN_drive 0 pwl(0 0 13u 0 13.002u {vddd} 14u {vddd} 14.002u 0 33u 0 33.002u {vddd} 34u {vddd} 34.002u 0 97.5u 0 97.502u {vddd} 98.5u {vddd} 98.502u 0 437.5u 0 437.502u {vddd} 438.5u {vddd} 438.502u 0)
rshr SHR_IN_drive SHR_IN 50
vxfer XFER_IN_drive 0 pwl(0 0 15u 0 15.002u {vddd} 24.5u {vddd} 24.502u 0 35u 0 35.002u {vddd} 44.5u {vddd} 44.502u 0 99.5u 0 99.502u {vddd} 109.0u {vddd} 109.002u 0 439.5u 0 439.502u {vddd} 449.0u {vddd} 449.002u 0)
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
irow0 FD_ROW0 0 pwl(0 0 77.5u 0 77.51u 76.5n 87.5u 76.5n 87.51u 0)
xrow1 VRST RST1 FD_ROW1 0 vrst_row
irow1 FD_ROW1 0 pwl(0 0 417.5u 0 417.51u 76.5n 427.5u 76.5n 427.51u 0)
xrow2 VRST RST2 FD_ROW2 0 vrst_row
xrow3 VRST RST3 FD_ROW3 0 vrst_row

.save v(OUTS) v(OUTR) v(FD0) v(FD1) v(VRST) v(xcolumn.COL) v(VBP) v(VBN) i(vddcol) i(vddref)
+ v(VCONT) v(PD0) v(PD1) v(PDREP) v(COL_PROBE) i(vddprobe)

* COLUMN LOAD PROBE
* A second drawn load on the column's VBP, with its own supply so the power figures stay the column's.
* After the reads its drain is swept from COL's level at the reset sample up to VDDA.
vddprobe VDDA_PROBE 0 {vdd}
vcol_probe COL_PROBE 0 {vdd/2}
xload_probe COL_PROBE VBP VDDA_PROBE col_load

.control
tran 10n 450u
let dout = v(OUTR) - v(OUTS)

* READS
meas tran fd0_sig find v(FD0) at=92.4u
meas tran fd0_rst find v(FD0) at=98.4u
meas tran d0 find dout at=109.3u
meas tran fd1_sig find v(FD1) at=432.4u
meas tran fd1_rst find v(FD1) at=438.4u
meas tran d1 find dout at=449.3u
meas tran col_rst find v(xcolumn.COL) at=438.4u

* LOOP AND PHOTODIODES
meas tran vcont find v(VCONT) at=432.4u
meas tran pdrep find v(PDREP) at=432.4u
meas tran pd0_max max v(PD0) from=20u to=92.4u
meas tran pd0_min min v(PD0) from=20u to=92.4u
meas tran pd1_max max v(PD1) from=20u to=432.4u
meas tran pd1_min min v(PD1) from=20u to=432.4u

* VRST AFTER A ROW RESET
meas tran vrst_before find v(VRST) at=432.9u
meas tran vrst_release find v(VRST) at=436.99u
meas tran vrst_low min v(VRST) from=433u to=437u

* BIAS LINES
meas tran vbp find v(VBP) at=4u
meas tran vbn find v(VBN) at=4u

* POWER OVER THE LAST READ SLOT
meas tran icol avg i(vddcol) from=429.5u to=449.5u
meas tran iref avg i(vddref) from=429.5u to=449.5u

let electrons = 4e-12/1.602177e-19
let n0 = electrons*80e-6
let n1 = electrons*400e-6
let swing0 = fd0_rst - fd0_sig
let swing1 = fd1_rst - fd1_sig
let cg = 1e6*(d1 - d0)/(n1 - n0)
let gain = (d1 - d0)/(swing1 - swing0)
let cfd = 1e15*1.602177e-19*(n1 - n0)/(swing1 - swing0)
let residual = 1000*(vrst_before - vrst_release)
let droop = 1000*(vrst_before - vrst_low)
let pcol = -1e6*vdd*icol
let pref = -1e6*vdd*iref
if (swing1 - swing0) < 0.1
  echo "error: the exposures did not discharge the floating diffusion"
  quit 1
end
if vrst_low > vrst_before
  echo "error: no reset charge reached VRST"
  quit 1
end
echo "cg_uv_per_e = $&cg"
echo "fd_after_reset_v = $&fd1_rst"
echo "chain_gain = $&gain"
echo "c_fd_ff = $&cfd"
echo "vrst_residual_mv = $&residual"
echo "vrst_droop_mv = $&droop"
echo "vrst_v = $&vrst_before"
let d0mv = 1000*d0
let d1mv = 1000*d1
echo "out_2000e_mv = $&d0mv"
echo "out_10000e_mv = $&d1mv"
echo "fd_swing_2000e_v = $&swing0"
echo "fd_swing_10000e_v = $&swing1"
echo "col_reset_v = $&col_rst"
let pd_high = max(pd0_max, pd1_max)
let pd_low = min(pd0_min, pd1_min)
if abs(pd_high) >= abs(pd_low)
  let pd_worst = 1000*pd_high
else
  let pd_worst = 1000*pd_low
end
let pdrep_mv = 1000*pdrep
echo "vcont_v = $&vcont"
echo "pdrep_mv = $&pdrep_mv"
echo "pd_exposure_mv = $&pd_worst"
let vbp_drop = vdd - vbp
echo "vbp_gate_drive_v = $&vbp_drop"
echo "vbn_v = $&vbn"
echo "column_power_uw = $&pcol"
echo "rst_ref_power_uw = $&pref"

* COLUMN LOAD HEADROOM
* The load's saturation edge is taken as the V_DS at which its output conductance has doubled from its
* value at the reset sample, and the headroom is its V_DS there less that edge.
* The sweep stops 20 mV under VDDA, where the load is deep in its linear region.
let col_stop = vdd - 0.02
set col_top = $&col_rst
set col_end = $&col_stop
dc vcol_probe $col_top $col_end 5m
let vds_load = vdd - v(COL_PROBE)
let i_load = abs(i(vddprobe))
let g_load = abs(deriv(i_load))
let i_read = i_load[0]
let vds_read = vds_load[0]
let g_read = mean(g_load[1,5])
let g_edge = 2*g_read
let vdsat_load = -1
meas dc vdsat_load find vds_load when g_load=$&g_edge rise=1
if vdsat_load <= 0 | vdsat_load >= vds_read
  echo "error: the column load's output conductance did not double below its read level"
  quit 1
end
let headroom = 1000*(vds_read - vdsat_load)
let vds_mv = 1000*vds_read
let vdsat_mv = 1000*vdsat_load
let i_load_ua = 1e6*i_read
let g_read_ns = 1e9*g_read
echo "col_headroom_mv = $&headroom"
echo "col_load_vds_mv = $&vds_mv"
echo "col_load_vdsat_mv = $&vdsat_mv"
echo "col_load_current_ua = $&i_load_ua"
echo "col_load_gds_ns = $&g_read_ns"
.endc
.end
