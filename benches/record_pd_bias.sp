record_pd_bias: photodiode bias against photocurrent with the loop holding the replica
.include $ROOT/spice/loop.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/photodiode.spice

* LOOP AND GATE LINE
vdd vdda 0 {vdd}
vbypass bypass 0 0
xloop pdrep vloop vcont bypass vbp vbn vdda 0 loop
xgl vcont far 0 gate_line
irep pdrep 0 5p

* PIXELS FROM 1 TO 20 PA
* Ten photocurrents spaced evenly in log, each pixel's FD held at mid swing (0.8 V) through its
* reset device and its row selected onto one column load, as in pdbias.
xpix0 pd0 fd0 far rst selb vrst col vdda 0 pixel
xpix1 pd1 fd1 far rst selb vrst col vdda 0 pixel
xpix2 pd2 fd2 far rst selb vrst col vdda 0 pixel
xpix3 pd3 fd3 far rst selb vrst col vdda 0 pixel
xpix4 pd4 fd4 far rst selb vrst col vdda 0 pixel
xpix5 pd5 fd5 far rst selb vrst col vdda 0 pixel
xpix6 pd6 fd6 far rst selb vrst col vdda 0 pixel
xpix7 pd7 fd7 far rst selb vrst col vdda 0 pixel
xpix8 pd8 fd8 far rst selb vrst col vdda 0 pixel
xpix9 pd9 fd9 far rst selb vrst col vdda 0 pixel
xpd0 pd0 0 photodiode
xpd1 pd1 0 photodiode
xpd2 pd2 0 photodiode
xpd3 pd3 0 photodiode
xpd4 pd4 0 photodiode
xpd5 pd5 0 photodiode
xpd6 pd6 0 photodiode
xpd7 pd7 0 photodiode
xpd8 pd8 0 photodiode
xpd9 pd9 0 photodiode
ipd0 pd0 0 {1p*20^(0/9)}
ipd1 pd1 0 {1p*20^(1/9)}
ipd2 pd2 0 {1p*20^(2/9)}
ipd3 pd3 0 {1p*20^(3/9)}
ipd4 pd4 0 {1p*20^(4/9)}
ipd5 pd5 0 {1p*20^(5/9)}
ipd6 pd6 0 {1p*20^(6/9)}
ipd7 pd7 0 {1p*20^(7/9)}
ipd8 pd8 0 {1p*20^(8/9)}
ipd9 pd9 0 {1p*20^(9/9)}
vrst vrst 0 0.8
vrstg rst 0 {vdd}
vsel selb 0 0
xload col vbp vdda col_load

.control
save v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(fd0) v(pdrep) v(vcont)
op
echo "photocurrent_pa,pd_mv" > pd_bias.csv
let worst = 0
let k = 0
while k < 10
  set kk = $&k
  let ipa = 20^(k/9)
  let pd = 1000*v(pd$kk)
  if abs(pd) > abs(worst)
    let worst = pd
  end
  echo "$&ipa,$&pd" >> pd_bias.csv
  let k = k + 1
end
let span = 1000*(v(pd0) - v(pd9))
let pdrep_mv = 1000*v(pdrep)
let vc = v(vcont)
let fd = v(fd0)
echo "pd_worst_mv = $&worst"
echo "pd_span_mv = $&span"
echo "pdrep_mv = $&pdrep_mv"
echo "vcont_v = $&vc"
echo "fd_v = $&fd"
.endc
.end
