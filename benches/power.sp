power: the loop, one column, its reference and level shifters while reading
.include $ROOT/benches/readout_setup.spice

* ARRAY VRST NET
xarray vrst rst0 fd_row 0 vrst_array
cload_s outs 0 0.5p
cload_r outr 0 0.5p

.save v(vdda) v(vddd) i(vdda_source) i(vddd_source) v(rst1)


.control
* The second row of the flush frame is averaged, so every block is in its reading state.
tran 10n 42u
let start = -1
let stop = -1
let mid = v(vdda)[0] / 2
meas tran start when v(rst1)=$&mid rise=1
if start <= 0
  echo "error: no row slot found"
  quit 1
end
let row_start = start - 3.5u
let row_stop = row_start + 20u
let ia = 0
let id = 0
meas tran ia avg i(vdda_source) from=$&row_start to=$&row_stop
meas tran id avg i(vddd_source) from=$&row_start to=$&row_stop
let analog_uw = -1e6 * ia * v(vdda)[0]
let logic_uw = -1e6 * id * v(vddd)[0]
let total = analog_uw + logic_uw
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "total_uw = $&total"
.endc
.end
