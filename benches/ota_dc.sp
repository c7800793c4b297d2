ota_dc: open-loop DC gain and output floor of the OTA into the gate line
.include $ROOT/spice/loop.spice

* LOOP AT THE SAME CORNER
* Its settled VCONT is the output level at which the gain is judged.
vdd vdda 0 {vdd}
xloop pdrep vcont vbp vbn vdda 0 loop
xgl vcont far 0 gate_line
irep pdrep 0 5p

* OTA UNDER TEST
* Wired as the loop wires it, with its own bias block. The boost sense sits on INP, so the boost
* stays off as it does at the loop's settled point.
xota 0 inn 0 out ib vdda 0 ota
xbias vbp_t vbn_t ib vdda 0 bias
cinn inn 0 2f
cib ib 0 5f
xglt out fart 0 gate_line

* OUTPUT SERVO
* Bench fixture. It moves INN until OUT sits at vset, through a pole near 1e-10 Hz, so it fixes
* the DC point only. INN is clamped to 0.3 V either way, because an unbounded servo also solves
* with the input gate at kilovolts and the output at the rail. The gain is v(out)/v(inn) at
* 1 uHz, far below the output pole, which holds whatever the servo does at that frequency.
vset set 0 0.4
bservo sraw 0 v = 0.3*tanh(3.333e3*(v(out) - v(set)))
rservo sraw sfil 1
cservo sfil 0 1e9
vstim inn sfil dc 0 ac 1

.control
save v(vcont) v(pdrep) v(out) v(inn) v(sraw) v(vdda)
op
set opplot = $curplot
let supply = v(vdda)
let vc = v(vcont)
set vcv = $&vc
let pdrep_op = 1000*v(pdrep)
set pdrepv = $&pdrep_op
echo "vcont_v = $&vc"

* GAIN AT THE LOOP'S VCONT
* The servo holds its level while its small-signal gain (1e3 at zero error) stays above half,
* which puts OUT within 0.3 mV of vset.
alter vset dc = $vcv
ac lin 1 1u 1u
let held = abs(v(sraw)/v(out))
if held < 500
  echo "error: servo did not hold the output at VCONT"
  quit 1
end
let gvc = db(v(out)/v(inn))
set gvcv = $&gvc
destroy
setplot $opplot

* GAIN AGAINST OUTPUT LEVEL
* 20 mV steps up to 0.6 V, where the floor lies, then 50 mV steps to 0.9 V under VDDA. A level
* that the servo cannot hold counts as no gain.
let index = vector(29 + floor((supply - 0.9 - 0.65)/0.05) + 1)
let levels = (index lt 29)*(0.04 + 0.02*index) + (index ge 29)*(0.65 + 0.05*(index - 29))
let gains = levels*0 - 100
let missed = 0
let k = 0
while k < length(levels)
  let lv = levels[k]
  set lvv = $&lv
  alter vset dc = $lvv
  ac lin 1 1u 1u
  let held = abs(v(sraw)/v(out))
  let gg = db(v(out)/v(inn))
  set heldv = $&held
  set ggv = $&gg
  destroy
  setplot $opplot
  if $heldv > 500
    let gains[k] = $ggv
  else
    let missed = missed + 1
  end
  let k = k + 1
end

* FLOOR
* The lowest level from which the gain stays within 6 dB of its peak, and the lowest from which it
* stays at 60 dB or more, each interpolated between levels.
let peak = vecmax(gains)
let top = 0
while gains[top] < peak
  let top = top + 1
end
let limit = peak - 6
let k = top
while k > 0
  if gains[k - 1] < limit
    break
  end
  let k = k - 1
end
if k = 0
  echo "error: gain within 6 dB of its peak at the lowest level"
  quit 1
end
let floor = levels[k - 1] + (levels[k] - levels[k - 1])*(limit - gains[k - 1])/(gains[k] - gains[k - 1])
let floor60 = -1
if peak > 60
  let k = top
  while k > 0
    if gains[k - 1] < 60
      break
    end
    let k = k - 1
  end
  if k > 0
    let floor60 = levels[k - 1] + (levels[k] - levels[k - 1])*(60 - gains[k - 1])/(gains[k] - gains[k - 1])
  end
end
let margin = 1000*(vc - floor)
echo "ota_gain_db = $gvcv"
echo "ota_peak_gain_db = $&peak"
echo "ota_floor_v = $&floor"
echo "ota_floor_margin_mv = $&margin"
if floor60 > 0
  let margin60 = 1000*(vc - floor60)
  echo "ota_floor_60db_v = $&floor60"
  echo "ota_floor_60db_margin_mv = $&margin60"
end
echo "pdrep_mv = $pdrepv"
echo "ota_levels_not_held = $&missed"
print levels gains
.endc
.end
