startup: common-gate bias loop and bias block on supply ramps of 10 us, 0.5 ms and 5 ms
.include $ROOT/spice/loop.spice
.include $ROOT/spice/array_loads.spice

* THREE LOOPS, ONE RAMP EACH
va vdda_a 0 pwl(0 0 10u {vdd})
vb vdda_b 0 pwl(0 0 0.5m {vdd})
vc vdda_c 0 pwl(0 0 5m {vdd})
xloop_a pdrep_a vcont_a vbp_a vbn_a vdda_a 0 loop
xloop_b pdrep_b vcont_b vbp_b vbn_b vdda_b 0 loop
xloop_c pdrep_c vcont_c vbp_c vbn_c vdda_c 0 loop
xlines_a vbp_a vbn_a vdda_a 0 bias_lines
xlines_b vbp_b vbn_b vdda_b 0 bias_lines
xlines_c vbp_c vbn_c vdda_c 0 bias_lines
xgl_a vcont_a far_a 0 gate_line
xgl_b vcont_b far_b 0 gate_line
xgl_c vcont_c far_c 0 gate_line

* REPLICA CURRENT ON EACH RAMP
* IREP rises with its loop's supply. Held at 5 pA from t = 0 with the supply off, it forward-biases the
* replica diode, and the replica CG drags VCONT and the OTA's folding nodes below ground, where ngspice
* cannot resolve the OTA's femtoampere nodes.
irep_a pdrep_a 0 pwl(0 0 10u 5p)
irep_b pdrep_b 0 pwl(0 0 0.5m 5p)
irep_c pdrep_c 0 pwl(0 0 5m 5p)

* BIAS CURRENT SENSE
* One column mirror unit on each VBN line; its drain current is the bias current that is timed.
xmn_a dn_a vbn_a 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_b dn_b vbn_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_c dn_c vbn_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdn_a dn_a 0 1.5
vdn_b dn_b 0 1.5
vdn_c dn_c 0 1.5

.control
save v(vcont_a) v(vcont_b) v(vcont_c) v(pdrep_a) v(pdrep_b) v(pdrep_c) i(vdn_a) i(vdn_b) i(vdn_c)
tran 20u 40m 0 20u
let n = length(time) - 1

let ia = -i(vdn_a)
let ib = -i(vdn_b)
let ic = -i(vdn_c)
let ia90 = 0.9*ia[n]
let ib90 = 0.9*ib[n]
let ic90 = 0.9*ic[n]
meas tran tba when ia=ia90 rise=1
meas tran tbb when ib=ib90 rise=1
meas tran tbc when ic=ic90 rise=1

let ea = abs(v(vcont_a) - v(vcont_a)[n])
let eb = abs(v(vcont_b) - v(vcont_b)[n])
let ec = abs(v(vcont_c) - v(vcont_c)[n])
meas tran tsa when ea=2m fall=last
meas tran tsb when eb=2m fall=last
meas tran tsc when ec=2m fall=last

let bias_start = 1000*max(tba, tbb)
let settle = 1000*max(max(tsa, tsb), tsc)
let start_5ms = 1000*tbc
let vcf = v(vcont_c)[n]
let pdf = 1000*max(max(abs(v(pdrep_a)[n]), abs(v(pdrep_b)[n])), abs(v(pdrep_c)[n]))
let ibias = 1e9*ia[n]
echo "bias_start_ms = $&bias_start"
echo "settle_ms = $&settle"
let s1 = 1000*tba
let s2 = 1000*tbb
echo "bias_start_10us_ms = $&s1"
echo "bias_start_500us_ms = $&s2"
echo "bias_start_5ms_ms = $&start_5ms"
let s1 = 1000*tsa
let s2 = 1000*tsb
let s3 = 1000*tsc
echo "settle_10us_ms = $&s1"
echo "settle_500us_ms = $&s2"
echo "settle_5ms_ms = $&s3"
echo "vcont_final_v = $&vcf"
echo "pdrep_final_mv = $&pdf"
echo "vbn_unit_current_na = $&ibias"
.endc
.end
