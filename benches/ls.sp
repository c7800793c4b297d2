level shifter delay and static current into a 2 pF line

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

.save v(in) v(out) v(out_b) v(vdda) v(vddd) i(vdda) i(vddd)

.control
tran 0.1n 1.1u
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
meas tran out_rise trig v(in) val=mid_in rise=1 targ v(out) val=mid_out rise=1
meas tran out_fall trig v(in) val=mid_in fall=1 targ v(out) val=mid_out fall=1
meas tran outb_rise trig v(in) val=mid_in fall=1 targ v(out_b) val=mid_out rise=1
meas tran outb_fall trig v(in) val=mid_in rise=1 targ v(out_b) val=mid_out fall=1
if out_rise <= 0 | out_fall <= 0 | outb_rise <= 0 | outb_fall <= 0
  echo "error: the shifter did not switch both ways"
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

* FINAL LEVELS
let out_at_end = v(out)[length(v(out)) - 1]
let out_at_high = -1
meas tran out_at_high find v(out) at=590n
if abs(out_at_high - supply) > 0.01 | abs(out_at_end) > 0.01
  echo "error: output did not settle to the rails"
  let ok = 0
end

if ok = 1
  let delays = vector(4)
  let delays[0] = out_rise
  let delays[1] = out_fall
  let delays[2] = outb_rise
  let delays[3] = outb_fall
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
else
  quit 1
end
.endc

.end
