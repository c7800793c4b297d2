frame: sequenced frames of four pixels through both buffers into a sampling next stage
.include $ROOT/benches/readout_setup.spice

* ARRAY VRST NET AND THE OTHER COLUMNS OF EACH ROW
* Dark through the flush frame and the judged frame, then discharged by about 1.0 V a frame from
* just after each row's second reset, so the third frame's resets draw a full row's charge from VRST.
xnet vrst 0 vrst_net
xrow0 vrst rst0 fd_row0 0 vrst_row
xrow1 vrst rst1 fd_row1 0 vrst_row
xrow2 vrst rst2 fd_row2 0 vrst_row
xrow3 vrst rst3 fd_row3 0 vrst_row
irow0 fd_row0 0 pwl(0 0 {release + 88u} 0 {release + 88.1u} 9.6n)
irow1 fd_row1 0 pwl(0 0 {release + 108u} 0 {release + 108.1u} 9.6n)
irow2 fd_row2 0 pwl(0 0 {release + 128u} 0 {release + 128.1u} 9.6n)
irow3 fd_row3 0 pwl(0 0 {release + 148u} 0 {release + 148.1u} 9.6n)

* NEXT STAGE
* Its 0.5 pF sampling capacitors connect only while VALID is high and otherwise hold the previous row's pair.
xstrobe valid strobe strobe_b vddd vdda 0 ls
xsample_sn outs strobe adc_s 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsample_sp outs strobe_b adc_s vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xsample_rn outr strobe adc_r 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsample_rp outr strobe_b adc_r vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cadc_s adc_s 0 0.5p
cadc_r adc_r 0 0.5p

.save v(vdda) v(vddd) v(valid) v(adc_s) v(adc_r) v(outs) v(outr) v(fd0) v(fd1) v(fd2) v(fd3) v(vrst) v(rst0) v(rst1) v(rst2) v(rst3)
+ v(shs) v(shr) v(vcont) v(pdrep) v(pd0) v(pd1) v(xdut.vloop)

.control
tran 50n 244u

* The frame starts from the operating point with the loop and the reset reference settled, so nothing
* moves before the sequencer's reset is released. A transient op standing in for a failed operating
* point leaves the loop slewing, and PDREP itself may sit a few mV off 0 V with the OTA's offset.
let drift = vector(3)
let t_quiet = 0.9u
let at_quiet = -1
meas tran at_quiet find v(xdut.vloop) at=$&t_quiet
let drift[0] = at_quiet - v(xdut.vloop)[0]
let at_quiet = -1
meas tran at_quiet find v(pdrep) at=$&t_quiet
let drift[1] = at_quiet - v(pdrep)[0]
let at_quiet = -1
meas tran at_quiet find v(vrst) at=$&t_quiet
let drift[2] = at_quiet - v(vrst)[0]
let start_drift_uv = 1e6*vecmax(abs(drift))
echo "start_drift_uv = $&start_drift_uv"
if start_drift_uv > 20 | v(vrst)[0] < 1.3 | v(vrst)[0] > 1.7
  echo "error: the run did not start from the settled loop and reference"
  quit 1
end

* Every measure starts at -1 and is checked, because a failed measure keeps its old value.
let threshold = v(vddd)[0] / 2
let mid = v(vdda)[0] / 2
let q = 1.602177e-19
let ipd = 0*vector(4)
let ipd[1] = 6e-12
let ipd[3] = 18e-12
let ok = 0*vector(4) + 1
let bad = 0

foreach frame 1 2
  foreach row 0 1 2 3
    let slot = 4*$frame + $row
    let fall = slot - 3
    let rfall = $frame + 1
    let sfall = slot + 1
    let t_valid = -1
    let t_shs = -1
    let t_rst = -1
    meas tran t_valid when v(valid)=$&threshold fall=$&fall
    meas tran t_shs when v(shs)=$&mid fall=$&sfall
    meas tran t_rst when v(rst$row)=$&mid fall=$&rfall
    if t_valid <= 0 | t_shs <= 0 | t_rst <= 0
      echo "error: frame $frame row $row: a sequencer edge is missing"
      let bad = 1
    end
    let vr = -1
    let vs = -1
    meas tran vr find v(adc_r) at=$&t_valid
    meas tran vs find v(adc_s) at=$&t_valid
    let pair = vr - vs
    let prior = slot - 3
    let t_shr = -1
    let fd_reset = -1
    let fd_signal = -1
    meas tran t_shr when v(shr)=$&mid fall=$&prior
    meas tran fd_reset find v(fd$row) at=$&t_shr
    meas tran fd_signal find v(fd$row) at=$&t_shs
    if t_shr <= 0 | fd_reset < 0 | fd_signal < 0
      echo "error: frame $frame row $row: FD not found"
      let bad = 1
    end
    echo "fd_after_reset_f{$frame}_r{$row}_v = $&fd_reset"
    let electrons = ipd[$row] * (t_shs - t_rst) / q
    let pairmv = 1000*pair
    echo "pair_f{$frame}_r{$row}_mv = $&pairmv"
    if ipd[$row] = 0
      let droop = 1000*(fd_reset - fd_signal)
      echo "fd_dark_droop_f{$frame}_r{$row}_mv = $&droop"
      if abs(pair) > 0.010
        let ok[$row] = 0
      end
    else
      let gain = 1e6*pair/electrons
      echo "gain_f{$frame}_r{$row}_uv_per_e = $&gain"
      echo "exposure_f{$frame}_r{$row}_e = $&electrons"
      if gain < 25 | gain > 100
        let ok[$row] = 0
      end
    end
  end
end

if bad = 1
  quit 1
end
let reads = ok[0] + ok[1] + ok[2] + ok[3]
echo "reads_ok = $&reads"
.endc
.end
