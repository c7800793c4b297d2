record_startup: VCONT, PDREP and the bias current of the loop on supply ramps of 0.5 ms and 5 ms, bypass as sequenced
.include $ROOT/spice/loop.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/bypass_shift.spice

* TWO LOOPS, ONE RAMP EACH
* As in startup, with IREP rising with its loop's supply and FILT rising 20 ms after the supply
* has reached its level.
vb vdda_b 0 pwl(0 0 0.5m {vdd})
vc vdda_c 0 pwl(0 0 5m {vdd})
vddd_source vddd_pad 0 {vddd}
rddd vddd_pad vddd 50
vfilt_b filt_b_drive 0 pwl(0 0 20.5m 0 20.500002m {vddd})
vfilt_c filt_c_drive 0 pwl(0 0 25m 0 25.000002m {vddd})
rfilt_b filt_b_drive filt_b 50
rfilt_c filt_c_drive filt_c 50
xloop_b pdrep_b vloop_b vcont_b bypass_b vbp_b vbn_b vdda_b 0 loop
xloop_c pdrep_c vloop_c vcont_c bypass_c vbp_c vbn_c vdda_c 0 loop
xshift_b filt_b bypass_b vddd vdda_b 0 bypass_shift
xshift_c filt_c bypass_c vddd vdda_c 0 bypass_shift
xlines_b vbp_b vbn_b vdda_b 0 bias_lines
xlines_c vbp_c vbn_c vdda_c 0 bias_lines
xgl_b vcont_b far_b 0 gate_line
xgl_c vcont_c far_c 0 gate_line
irep_b pdrep_b 0 pwl(0 0 0.5m 5p)
irep_c pdrep_c 0 pwl(0 0 5m 5p)

* BIAS CURRENT SENSE
* One column mirror unit on each VBN line.
xmn_b dn_b vbn_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_c dn_c vbn_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdn_b dn_b 0 1.5
vdn_c dn_c 0 1.5

.control
save v(vdda_b) v(vdda_c) v(vcont_b) v(vcont_c) v(pdrep_b) v(pdrep_c) i(vdn_b) i(vdn_c)
tran 20u 40m 0 20u
let n = length(time) - 1
let ib = -i(vdn_b)
let ic = -i(vdn_c)
let ib90 = 0.9*ib[n]
let ic90 = 0.9*ic[n]
meas tran bias_b when ib=ib90 rise=1
meas tran bias_c when ic=ic90 rise=1
let ea = abs(v(vcont_b) - v(vcont_b)[n])
let eb = abs(v(vcont_c) - v(vcont_c)[n])
meas tran settle_b when ea=2m fall=last
meas tran settle_c when eb=2m fall=last
let s1 = 1000*settle_b
let s2 = 1000*settle_c
set settle_500us = $&s1
set settle_5ms = $&s2
let b1 = 1000*bias_b
let b2 = 1000*bias_c
set bias_500us = $&b1
set bias_5ms = $&b2

* RECORD ON A 20 US GRID
linearize v(vdda_b) v(vdda_c) v(vcont_b) v(vcont_c) v(pdrep_b) v(pdrep_c) i(vdn_b) i(vdn_c)
let vdda_500us = v(vdda_b)
let vcont_500us = v(vcont_b)
let pdrep_500us_mv = 1000*v(pdrep_b)
let ibias_500us_na = -1e9*i(vdn_b)
let vdda_5ms = v(vdda_c)
let vcont_5ms = v(vcont_c)
let pdrep_5ms_mv = 1000*v(pdrep_c)
let ibias_5ms_na = -1e9*i(vdn_c)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.txt vdda_500us vcont_500us pdrep_500us_mv ibias_500us_na vdda_5ms vcont_5ms pdrep_5ms_mv ibias_5ms_na

let m = length(time) - 1
let vcf = vcont_5ms[m]
let ibf = ibias_5ms_na[m]
echo "bias_start_500us_ms = $bias_500us"
echo "bias_start_5ms_ms = $bias_5ms"
echo "settle_500us_ms = $settle_500us"
echo "settle_5ms_ms = $settle_5ms"
echo "vcont_final_v = $&vcf"
echo "vbn_unit_current_na = $&ibf"
.endc
.end
