level shifter delay and static current into a 2 pF line, and the bypass shifter's state without VDDD

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* INPUT FROM A LOGIC CELL
vin src 0 pulse(0 {vddd} 100n 2n 2n 500n 1u)
rin src in 2k

* SHIFTER AND LINE LOAD
xls in out out_b vddd vdda 0 ls
cout out 0 2p
coutb out_b 0 2p

* BYPASS SHIFTER ON THE SAME INPUT
vdda_safe vdda_safe 0 {vdd}
vddd_safe vddd_safe 0 {vddd}
xsafe in safe safe_b vddd_safe vdda_safe 0 ls_safe
csafe safe 0 2p
csafe_b safe_b 0 2p

* SUPPLY ORDER
* VDDA rises with VDDD absent, VDDD comes and goes, and the sequencer's FILT follows VDDD high.
vdda_order vdda_order 0 pwl(0 0 10u {vdd})
vddd_order vddd_order 0 pwl(0 0 20u 0 30u {vddd} 60u {vddd} 70u 0)
rfilt_order vddd_order filt_order 2k
xorder filt_order order order_b vddd_order vdda_order 0 ls_safe
corder order 0 2p
corder_b order_b 0 2p

.save v(in) v(out) v(out_b) v(vdda) v(vddd) i(vdda) i(vddd) v(safe) v(safe_b) i(vdda_safe) i(vddd_safe)
+ v(order) v(order_b)

.control
tran 0.1n 100u 0 20n
let ok = 1
let supply = v(vdda)[0]
let mid_in = v(vddd)[0] / 2
let mid_out = supply / 2

* EDGE DELAYS
* Each result starts at -1 because a failed measure keeps the value it had.
let out_rise = -1
let out_fall = -1
let outb_rise = -1
let outb_fall = -1
let safe_rise = -1
let safe_fall = -1
let safe_b_rise = -1
let safe_b_fall = -1
meas tran out_rise trig v(in) val=mid_in rise=1 targ v(out) val=mid_out rise=1
meas tran out_fall trig v(in) val=mid_in fall=1 targ v(out) val=mid_out fall=1
meas tran outb_rise trig v(in) val=mid_in fall=1 targ v(out_b) val=mid_out rise=1
meas tran outb_fall trig v(in) val=mid_in rise=1 targ v(out_b) val=mid_out fall=1
meas tran safe_rise trig v(in) val=mid_in rise=1 targ v(safe) val=mid_out rise=1
meas tran safe_fall trig v(in) val=mid_in fall=1 targ v(safe) val=mid_out fall=1
meas tran safe_b_rise trig v(in) val=mid_in fall=1 targ v(safe_b) val=mid_out rise=1
meas tran safe_b_fall trig v(in) val=mid_in rise=1 targ v(safe_b) val=mid_out fall=1
if out_rise <= 0 | out_fall <= 0 | outb_rise <= 0 | outb_fall <= 0
  echo "error: the shifter did not switch both ways"
  let ok = 0
end
if safe_rise <= 0 | safe_fall <= 0 | safe_b_rise <= 0 | safe_b_fall <= 0
  echo "error: the bypass shifter did not switch both ways"
  let ok = 0
end

* STATIC SUPPLY CURRENT, INPUT HIGH AND LOW
let iq_high = -1
let iq_low = -1
let iqd_high = -1
let iqd_low = -1
meas tran iq_high avg i(vdda) from=450n to=590n
meas tran iq_low avg i(vdda) from=950n to=1090n
meas tran iqd_high avg i(vddd) from=450n to=590n
meas tran iqd_low avg i(vddd) from=950n to=1090n
let static_high = abs(iq_high) + abs(iqd_high)
let static_low = abs(iq_low) + abs(iqd_low)
let iqs_high = -1
let iqs_low = -1
meas tran iqs_high avg i(vdda_safe) from=450n to=590n
meas tran iqs_low avg i(vdda_safe) from=950n to=1090n
let iqs = vector(2)
let iqs[0] = abs(iqs_high)
let iqs[1] = abs(iqs_low)
let safe_static_na = 1e9*vecmax(iqs)

* BYPASS STATE OVER THE SUPPLY ORDER
* Without VDDD the bypass line OUT_B must sit at VDDA, before VDDD first rises and after it falls.
let order_before = -1
let order_on = -1
let order_after = -1
meas tran order_before find v(order_b) at=18u
meas tran order_on find v(order_b) at=55u
meas tran order_after find v(order_b) at=99u
let order_states = vector(3)
let order_states[0] = supply - order_before
let order_states[1] = order_on
let order_states[2] = supply - order_after
let order_error_mv = 1000*vecmax(abs(order_states))

* FINAL LEVELS
let out_at_end = -1
let out_at_high = -1
meas tran out_at_high find v(out) at=590n
meas tran out_at_end find v(out) at=1090n
if abs(out_at_high - supply) > 0.01 | abs(out_at_end) > 0.01
  echo "error: output did not settle to the rails"
  let ok = 0
end

if ok = 1
  let delays = vector(8)
  let delays[0] = out_rise
  let delays[1] = out_fall
  let delays[2] = outb_rise
  let delays[3] = outb_fall
  let delays[4] = safe_rise
  let delays[5] = safe_fall
  let delays[6] = safe_b_rise
  let delays[7] = safe_b_fall
  let delay_ns = 1e9 * vecmax(delays)
  let static_na = 1e9 * static_high
  if static_low > static_high
    let static_na = 1e9 * static_low
  end
  let rise_ns = 1e9 * out_rise
  let fall_ns = 1e9 * out_fall
  let b_rise_ns = 1e9 * outb_rise
  let b_fall_ns = 1e9 * outb_fall
  let static_high_na = 1e9 * static_high
  let static_low_na = 1e9 * static_low
  echo "ls_delay_ns = $&delay_ns"
  echo "ls_static_na = $&static_na"
  echo "ls_out_rise_ns = $&rise_ns"
  echo "ls_out_fall_ns = $&fall_ns"
  echo "ls_out_b_rise_ns = $&b_rise_ns"
  echo "ls_out_b_fall_ns = $&b_fall_ns"
  echo "ls_static_in_high_na = $&static_high_na"
  echo "ls_static_in_low_na = $&static_low_na"
  let safe_delay_ns = 1e9*vecmax(delays[4,7])
  echo "ls_safe_delay_ns = $&safe_delay_ns"
  echo "ls_safe_static_na = $&safe_static_na"
  echo "bypass_without_vddd_error_mv = $&order_error_mv"
else
  quit 1
end
.endc

.end
