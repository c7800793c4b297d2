conversion gain of the drawn core, read through the schematic second buffer
.include $ROOT/build/netlist/buf2.spice
.include $ROOT/build/netlist/ls.spice
.include $ROOT/build/netlist/replica.spice
.include $ROOT/build/netlist/ota.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/filter.spice
.include $ROOT/build/netlist/rst_ref.spice
.include $ROOT/spice/loop.spice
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
* The core hangs at the far end of the gate line, as in the IP.
xloop PDREP VLOOP VCONT_NEAR BYPASS VBP VBN VDDA_BIAS 0 loop
vbypass BYPASS 0 0
xgate_line VCONT_NEAR VCONT 0 gate_line
xbias_lines VBP VBN VDDA_BIAS 0 bias_lines
irep PDREP 0 5p

* DEVICE UNDER TEST
xcore PD0 PD1 FD0 FD1 VCONT RST0 RST1 SEL_B0 SEL_B1 VRST COL VBP SHS SHS_B SHR SHR_B CS1 CR1
+ VDDA 0 core
xbuf CS1 CR1 XFER XFER_B OUTS OUTR VBN VDDA 0 buf2
xrst_ref VRST BYPASS VDDA_REF 0 rst_ref
couts OUTS 0 0.5p
coutr OUTR 0 0.5p

* REST OF THE COLUMN
* The other 254 pixels of a 256-pixel column, as in the column level but with the drawn wells: select
* and follower devices of their summed size, 127 shared select wells of 4.66 um x 4.6 um on COL and
* 254 follower wells of 2.3 um x 1.08 um. Their FDs are held near VRST by the 1 GOhm at the operating
* point and float during a read. The selects are two devices, because the model bins end at W = 1010 um.
xunsel_select0 SRC_UNSEL VDDA COL COL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=508 nf=1 ad=147.3 as=147.3
+ pd=1090 ps=1090 nrd=0.0006 nrs=0.0006 sa=0 sb=0 sd=0
xunsel_select1 SRC_UNSEL VDDA COL COL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=508 nf=1 ad=147.3 as=147.3
+ pd=1090 ps=1090 nrd=0.0006 nrs=0.0006 sa=0 sb=0 sd=0
xunsel_follower 0 FD_UNSEL SRC_UNSEL SRC_UNSEL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=106.7 nf=1 ad=30.94 as=30.94
+ pd=360.7 ps=360.7 nrd=0.0027 nrs=0.0027 sa=0 sb=0 sd=0
xunsel_select_wells 0 COL sky130_fd_pr__model__parasitic__diode_pd2nw area=2723 perim=2352
xunsel_follower_wells 0 SRC_UNSEL sky130_fd_pr__model__parasitic__diode_pd2nw area=631 perim=1717
cunsel_fd FD_UNSEL 0 762f  ; 254 x 3 fF
runsel_fd VRST FD_UNSEL 1G

* Column line over the other pixels (1.57 fF a pixel in the drawn pixel's extraction, without its
* share of the select well), and wire from the sampling capacitors to the second buffer
ccol_wire COL 0 400f
ccs1_wire CS1 0 10f
ccr1_wire CR1 0 10f

* PHOTODIODES
* Constant photocurrents from the operating point, so an exposure is set by its integration time alone.
xpd0 PD0 0 photodiode
xpd1 PD1 0 photodiode
ipd0 PD0 0 4p
ipd1 PD1 0 4p

* SEQUENCE AT LOGIC LEVEL
* A flush read starts each exposure from a reset taken with the row selected, as in a frame.
vsel0 SEL_B_IN0_drive 0 pwl(0 {vddd} 5u {vddd} 5.002u 0 14.5u 0 14.502u {vddd} 89.5u {vddd} 89.502u 0 99.0u 0 99.002u {vddd})
rsel0 SEL_B_IN0_drive SEL_B_IN0 50
vrst0 RST_IN0_drive 0 pwl(0 {vddd} 12.5u {vddd} 12.502u 0 93.0u 0 93.002u {vddd} 97.0u {vddd} 97.002u 0 109.3u 0 109.302u {vddd} 10000u {vddd} 10000.002u 0)
rrst0 RST_IN0_drive RST_IN0 50
vsel1 SEL_B_IN1_drive 0 pwl(0 {vddd} 25u {vddd} 25.002u 0 34.5u 0 34.502u {vddd} 429.5u {vddd} 429.502u 0 439.0u 0 439.002u {vddd})
rsel1 SEL_B_IN1_drive SEL_B_IN1 50
vrst1 RST_IN1_drive 0 pwl(0 {vddd} 32.5u {vddd} 32.502u 0 433.0u 0 433.002u {vddd} 437.0u {vddd} 437.002u 0 449.3u 0 449.302u {vddd} 10000u {vddd} 10000.002u 0)
rrst1 RST_IN1_drive RST_IN1 50
vsel2 SEL_B_IN2_drive 0 {vddd}
rsel2 SEL_B_IN2_drive SEL_B_IN2 50
vrst2 RST_IN2_drive 0 {vddd}
rrst2 RST_IN2_drive RST_IN2 50
vsel3 SEL_B_IN3_drive 0 {vddd}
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
* Rows 2 and 3 have no drawn pixel here. Their lines still drive the other columns' reset devices on VRST.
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

.save v(OUTS) v(OUTR) v(FD0) v(FD1) v(COL) v(VCONT) v(PD0) v(PD1) v(VRST)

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
meas tran col_rst find v(COL) at=438.4u

* LOOP AND PHOTODIODES
meas tran vcont find v(VCONT) at=432.4u
meas tran pd0_max max v(PD0) from=20u to=92.4u
meas tran pd0_min min v(PD0) from=20u to=92.4u
meas tran pd1_max max v(PD1) from=20u to=432.4u
meas tran pd1_min min v(PD1) from=20u to=432.4u

let electrons = 4e-12/1.602177e-19
let n0 = electrons*80e-6
let n1 = electrons*400e-6
let swing0 = fd0_rst - fd0_sig
let swing1 = fd1_rst - fd1_sig
let cg = 1e6*(d1 - d0)/(n1 - n0)
let gain = (d1 - d0)/(swing1 - swing0)
let cfd = 1e15*1.602177e-19*(n1 - n0)/(swing1 - swing0)
if (swing1 - swing0) < 0.1
  echo "error: the exposures did not discharge the floating diffusion"
  quit 1
end
echo "cg_uv_per_e = $&cg"
echo "c_fd_ff = $&cfd"
echo "chain_gain = $&gain"
echo "fd_after_reset_v = $&fd1_rst"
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
echo "vcont_v = $&vcont"
echo "pd_exposure_mv = $&pd_worst"
.endc
.end
