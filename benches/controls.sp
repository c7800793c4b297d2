sequencer in Icarus through the level shifters into the line loads, the flush frame and the first valid pair

.include $ROOT/spice/controls.spice
.include $ROOT/benches/sequencer_drive.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* SEQUENCER, SHIFTERS AND LINES
xdrive rst_in0 rst_in1 rst_in2 rst_in3 sel_in0 sel_in1 sel_in2 sel_in3 shs_in shr_in xfer_in filt_in valid 0
+ sequencer_drive release=1u
xcontrols rst_in0 rst_in1 rst_in2 rst_in3 sel_in0 sel_in1 sel_in2 sel_in3 shs_in shr_in xfer_in
+ rst0 rst1 rst2 rst3 sel_b0 sel_b1 sel_b2 sel_b3 shs shs_b shr shr_b xfer xfer_b vddd vdda 0 controls
xloads rst0 rst1 rst2 rst3 sel_b0 sel_b1 sel_b2 sel_b3 shs shs_b shr shr_b xfer xfer_b 0 control_loads

* FILTER BYPASS
* The bench's sequencer settles after 20 clocks, so FILT rises a few us after release and the bypass opens.
xfilt filt_in filt bypass vddd vdda 0 ls_safe
cbypass bypass 0 50f

.save v(vdda) v(vddd) v(rst_in0) v(shs_in) v(rst0) v(rst1) v(rst2) v(rst3) v(sel_b0) v(sel_b1) v(sel_b2) v(sel_b3)
+ v(shs) v(shs_b) v(shr) v(xfer) v(xfer_b) v(valid) i(vdda) i(vddd) v(filt_in) v(bypass)

.control
tran 5n 96u
let ok = 1
let supply = v(vdda)[0]
let mid_in = v(vddd)[0] / 2
let mid_out = supply / 2

* RESET STATE AT THE OPERATING POINT
foreach line rst0 rst1 rst2 rst3 sel_b0 sel_b1 sel_b2 sel_b3
  let level = v($line)[0]
  if abs(level - supply) > 0.05
    echo "error: $line is not at VDDA at the operating point"
    let ok = 0
  end
end
if abs(v(bypass)[0] - supply) > 0.05
  echo "error: the bypass is not closed at the operating point"
  let ok = 0
end
foreach line shs shr xfer valid
  let level = v($line)[0]
  if abs(level) > 0.05
    echo "error: $line is not low at the operating point"
    let ok = 0
  end
end

* ROW TIMING
* A failed measure keeps its old value, so every result starts at -1.
let rst_width = -1
let row_period = -1
let shs_width = -1
let xfer_width = -1
let rst_delay = -1
let shs_delay = -1
let shs_b_delay = -1
meas tran rst_width trig v(rst0) val=mid_out rise=1 targ v(rst0) val=mid_out fall=2
meas tran row_period trig v(rst0) val=mid_out rise=1 targ v(rst1) val=mid_out rise=1
meas tran shs_width trig v(shs) val=mid_out rise=1 targ v(shs) val=mid_out fall=1
meas tran xfer_width trig v(xfer) val=mid_out rise=1 targ v(xfer) val=mid_out fall=1
meas tran rst_delay trig v(rst_in0) val=mid_in rise=1 targ v(rst0) val=mid_out rise=1
meas tran shs_delay trig v(shs_in) val=mid_in rise=1 targ v(shs) val=mid_out rise=1
meas tran shs_b_delay trig v(shs_in) val=mid_in rise=1 targ v(shs_b) val=mid_out fall=1
if rst_width <= 0 | row_period <= 0 | shs_width <= 0 | xfer_width <= 0
  echo "error: a control line did not pulse"
  let ok = 0
end
if rst_delay <= 0 | shs_delay <= 0 | shs_b_delay <= 0
  echo "error: a shifter delay was not found"
  let ok = 0
end

* NO VALID PAIR IN THE FLUSH FRAME
* The first frame starts at the first clock after release (1.05 us), so row 0's
* second pair is the first valid one, 12.5 us into the second frame.
let valid_peak = -1
let first_valid = -1
meas tran valid_peak max v(valid) from=0 to=90u
meas tran first_valid when v(valid)=mid_in rise=1
if valid_peak < 0 | valid_peak > mid_in
  echo "error: VALID rose in the flush frame"
  let ok = 0
end

* BYPASS OPENED AFTER THE SETTLE COUNT
let bypass_open = -1
meas tran bypass_open when v(bypass)=mid_out fall=1
if bypass_open < 2u | bypass_open > 4u
  echo "error: the bypass did not open right after the settle count"
  let ok = 0
end
if first_valid < 93u | first_valid > 94u
  echo "error: the first valid pair is not row 0 of the second frame"
  let ok = 0
end

* SUPPLY POWER OVER ONE ROW
let ia = -1
let id = -1
meas tran ia avg i(vdda) from=21.05u to=41.05u
meas tran id avg i(vddd) from=21.05u to=41.05u

if ok = 1
  let delays = vector(3)
  let delays[0] = rst_delay
  let delays[1] = shs_delay
  let delays[2] = shs_b_delay
  let ls_delay_ns = 1e9 * vecmax(delays)
  let rst0_width_us = 1e6 * rst_width
  let row_us = 1e6 * row_period
  let shs_width_us = 1e6 * shs_width
  let xfer_width_us = 1e6 * xfer_width
  let rst_delay_ns = 1e9 * rst_delay
  let shs_delay_ns = 1e9 * shs_delay
  let shs_b_delay_ns = 1e9 * shs_b_delay
  let power_uw = 1e6 * (abs(ia) * supply + abs(id) * v(vddd)[0])
  echo "controls_rst0_width_us = $&rst0_width_us"
  echo "controls_ls_delay_ns = $&ls_delay_ns"
  echo "controls_row_us = $&row_us"
  echo "controls_shs_width_us = $&shs_width_us"
  echo "controls_xfer_width_us = $&xfer_width_us"
  echo "controls_rst0_delay_ns = $&rst_delay_ns"
  echo "controls_shs_delay_ns = $&shs_delay_ns"
  echo "controls_shs_b_delay_ns = $&shs_b_delay_ns"
  echo "controls_power_uw = $&power_uw"
  let first_valid_us = 1e6 * first_valid
  echo "controls_first_valid_us = $&first_valid_us"
  echo "controls_flush_valid_peak_v = $&valid_peak"
  let bypass_open_us = 1e6 * bypass_open
  echo "controls_bypass_open_us = $&bypass_open_us"
else
  quit 1
end
.endc

.end
