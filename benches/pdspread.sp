pdspread: spread of the photodiode bias among the pixels of one array, with the loop's own offset
.include $ROOT/spice/loop.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/photodiode.spice

* LOOP AND GATE LINE
vdd vdda 0 {vdd}
vbypass bypass 0 0
xloop pdrep vloop vcont bypass vbp vbn vdda 0 loop
xgl vcont far 0 gate_line
irep pdrep 0 5p

* PIXEL POPULATION
* Eight pixels at 1 pA and eight at 20 pA, each its own mismatch draw. Reset is held on, so each FD sits
* at vrst, which takes the top and the bottom of the FD's swing. The rows are selected onto a column load,
* because an unselected follower's source floats.
vrst vrst 0 1.35
vrstg rst 0 {vdd}
vsel selb 0 0
xload col vbp vdda col_load
xpix_a0 pd_a0 fd_a0 far rst selb vrst col vdda 0 pixel
xpd_a0 pd_a0 0 photodiode
ipd_a0 pd_a0 0 1p
xpix_a1 pd_a1 fd_a1 far rst selb vrst col vdda 0 pixel
xpd_a1 pd_a1 0 photodiode
ipd_a1 pd_a1 0 1p
xpix_a2 pd_a2 fd_a2 far rst selb vrst col vdda 0 pixel
xpd_a2 pd_a2 0 photodiode
ipd_a2 pd_a2 0 1p
xpix_a3 pd_a3 fd_a3 far rst selb vrst col vdda 0 pixel
xpd_a3 pd_a3 0 photodiode
ipd_a3 pd_a3 0 1p
xpix_a4 pd_a4 fd_a4 far rst selb vrst col vdda 0 pixel
xpd_a4 pd_a4 0 photodiode
ipd_a4 pd_a4 0 1p
xpix_a5 pd_a5 fd_a5 far rst selb vrst col vdda 0 pixel
xpd_a5 pd_a5 0 photodiode
ipd_a5 pd_a5 0 1p
xpix_a6 pd_a6 fd_a6 far rst selb vrst col vdda 0 pixel
xpd_a6 pd_a6 0 photodiode
ipd_a6 pd_a6 0 1p
xpix_a7 pd_a7 fd_a7 far rst selb vrst col vdda 0 pixel
xpd_a7 pd_a7 0 photodiode
ipd_a7 pd_a7 0 1p
xpix_b0 pd_b0 fd_b0 far rst selb vrst col vdda 0 pixel
xpd_b0 pd_b0 0 photodiode
ipd_b0 pd_b0 0 20p
xpix_b1 pd_b1 fd_b1 far rst selb vrst col vdda 0 pixel
xpd_b1 pd_b1 0 photodiode
ipd_b1 pd_b1 0 20p
xpix_b2 pd_b2 fd_b2 far rst selb vrst col vdda 0 pixel
xpd_b2 pd_b2 0 photodiode
ipd_b2 pd_b2 0 20p
xpix_b3 pd_b3 fd_b3 far rst selb vrst col vdda 0 pixel
xpd_b3 pd_b3 0 photodiode
ipd_b3 pd_b3 0 20p
xpix_b4 pd_b4 fd_b4 far rst selb vrst col vdda 0 pixel
xpd_b4 pd_b4 0 photodiode
ipd_b4 pd_b4 0 20p
xpix_b5 pd_b5 fd_b5 far rst selb vrst col vdda 0 pixel
xpd_b5 pd_b5 0 photodiode
ipd_b5 pd_b5 0 20p
xpix_b6 pd_b6 fd_b6 far rst selb vrst col vdda 0 pixel
xpd_b6 pd_b6 0 photodiode
ipd_b6 pd_b6 0 20p
xpix_b7 pd_b7 fd_b7 far rst selb vrst col vdda 0 pixel
xpd_b7 pd_b7 0 photodiode
ipd_b7 pd_b7 0 20p

.control
* FD AT THE TOP AND THE BOTTOM OF ITS SWING
* 1.35 V is the highest reset level the reset reference may give and 0.25 V lies 1.0 V under the lowest.
let top = vector(16)
let bottom = vector(16)
let vcont_level = vector(1)
op
let settled = abs(v(pdrep))
if settled > 0.02
  echo "error: the loop did not settle, PDREP at $&settled V"
  quit 1
end
let vcont_level[0] = v(vcont)
let index = 0
foreach group a b
  foreach k 0 1 2 3 4 5 6 7
    let top[index] = 1000*v(pd_$group$k)
    let index = index + 1
  end
end
alter vrst dc = 0.25
op
let index = 0
foreach group a b
  foreach k 0 1 2 3 4 5 6 7
    let bottom[index] = 1000*v(pd_$group$k)
    let index = index + 1
  end
end

* SPREAD AND BOUND
* Each pixel's bias is the end of its swing farther from 0 V. The bound is the mean's distance from 0 V
* plus 4.5 sigma, which an array of 65,536 pixels reaches, the wider photocurrent taken.
let extremes = top*(abs(top) ge abs(bottom)) + bottom*(abs(top) lt abs(bottom))
let low_current = extremes[0,7]
let high_current = extremes[8,15]
let mean_1pa = mean(low_current)
let mean_20pa = mean(high_current)
let sigma_1pa = sqrt(mean((low_current - mean_1pa)^2)*8/7)
let sigma_20pa = sqrt(mean((high_current - mean_20pa)^2)*8/7)
let bound_1pa = abs(mean_1pa) + 4.5*sigma_1pa
let bound_20pa = abs(mean_20pa) + 4.5*sigma_20pa
let bound = max(bound_1pa, bound_20pa)
let worst_pixel = vecmax(abs(extremes))
echo "pd_bias_bound_mv = $&bound"
echo "pd_1pa_mean_mv = $&mean_1pa"
echo "pd_1pa_sigma_mv = $&sigma_1pa"
echo "pd_20pa_mean_mv = $&mean_20pa"
echo "pd_20pa_sigma_mv = $&sigma_20pa"
echo "pd_bias_worst_pixel_mv = $&worst_pixel"
echo "vcont_v = $&vcont_level"
.endc
.end
