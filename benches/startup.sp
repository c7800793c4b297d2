startup: common-gate bias loop and bias block on supply ramps, the filter's bypass driven as the sequencer drives it
.include $ROOT/spice/loop.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/bypass_shift.spice

* CASES
* a, b, c: ramps of 10 us, 0.5 ms and 5 ms, IREP rising with the supply
* d: IREP at 5 pA from the operating point with VDDA off, then a 10 us ramp at 1 ms
* e: 0.5 ms ramp with VDDD at 0 V throughout, so FILT never rises and the bypass must stay closed
* FILT rises 20 ms after each supply has reached its level.
va vdda_a 0 pwl(0 0 10u {vdd})
vb vdda_b 0 pwl(0 0 0.5m {vdd})
vc vdda_c 0 pwl(0 0 5m {vdd})
vd vdda_d 0 pwl(0 0 1m 0 1.01m {vdd})
ve vdda_e 0 pwl(0 0 0.5m {vdd})
irep_a pdrep_a 0 pwl(0 0 10u 5p)
irep_b pdrep_b 0 pwl(0 0 0.5m 5p)
irep_c pdrep_c 0 pwl(0 0 5m 5p)
irep_d pdrep_d 0 5p
irep_e pdrep_e 0 pwl(0 0 0.5m 5p)

* SEQUENCER SIDE
vddd_source vddd_pad 0 {vddd}
rddd vddd_pad vddd 50
vfilt_a filt_a_drive 0 pwl(0 0 20.01m 0 20.010002m {vddd})
vfilt_b filt_b_drive 0 pwl(0 0 20.5m 0 20.500002m {vddd})
vfilt_c filt_c_drive 0 pwl(0 0 25m 0 25.000002m {vddd})
vfilt_d filt_d_drive 0 pwl(0 0 21.01m 0 21.010002m {vddd})
rfilt_a filt_a_drive filt_a 50
rfilt_b filt_b_drive filt_b 50
rfilt_c filt_c_drive filt_c 50
rfilt_d filt_d_drive filt_d 50
vnologic vddd_e 0 0
vfilt_e filt_e 0 0

* LOOPS
xloop_a pdrep_a vloop_a vcont_a bypass_a vbp_a vbn_a vdda_a 0 loop
xloop_b pdrep_b vloop_b vcont_b bypass_b vbp_b vbn_b vdda_b 0 loop
xloop_c pdrep_c vloop_c vcont_c bypass_c vbp_c vbn_c vdda_c 0 loop
xloop_d pdrep_d vloop_d vcont_d bypass_d vbp_d vbn_d vdda_d 0 loop
xloop_e pdrep_e vloop_e vcont_e bypass_e vbp_e vbn_e vdda_e 0 loop
xshift_a filt_a bypass_a vddd vdda_a 0 bypass_shift
xshift_b filt_b bypass_b vddd vdda_b 0 bypass_shift
xshift_c filt_c bypass_c vddd vdda_c 0 bypass_shift
xshift_d filt_d bypass_d vddd vdda_d 0 bypass_shift
xshift_e filt_e bypass_e vddd_e vdda_e 0 bypass_shift
xlines_a vbp_a vbn_a vdda_a 0 bias_lines
xlines_b vbp_b vbn_b vdda_b 0 bias_lines
xlines_c vbp_c vbn_c vdda_c 0 bias_lines
xlines_d vbp_d vbn_d vdda_d 0 bias_lines
xlines_e vbp_e vbn_e vdda_e 0 bias_lines
xgl_a vcont_a far_a 0 gate_line
xgl_b vcont_b far_b 0 gate_line
xgl_c vcont_c far_c 0 gate_line
xgl_d vcont_d far_d 0 gate_line
xgl_e vcont_e far_e 0 gate_line

* BIAS CURRENT SENSE
* One column mirror unit on the VBN lines of the two fast ramps; its drain current is timed.
xmn_a dn_a vbn_a 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_b dn_b vbn_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_c dn_c vbn_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdn_a dn_a 0 1.5
vdn_b dn_b 0 1.5
vdn_c dn_c 0 1.5

.control
save v(vcont_a) v(vcont_b) v(vcont_c) v(vcont_d) v(vcont_e) v(vloop_c) v(vloop_d)
save v(pdrep_a) v(pdrep_b) v(pdrep_c) v(pdrep_d) v(pdrep_e)
save v(bypass_a) v(bypass_b) v(bypass_c) v(bypass_d) v(bypass_e) v(vdda_a) v(vdda_e)
save i(vdn_a) i(vdn_b) i(vdn_c)
tran 20u 30m 0 20u
let n = length(time) - 1
let vdd_level = v(vdda_a)[n]

* BIAS START-UP
let ia = -i(vdn_a)
let ib = -i(vdn_b)
let ic = -i(vdn_c)
let ia90 = 0.9*ia[n]
let ib90 = 0.9*ib[n]
let ic90 = 0.9*ic[n]
let tba = -1
let tbb = -1
let tbc = -1
meas tran tba when ia=ia90 rise=1
meas tran tbb when ib=ib90 rise=1
meas tran tbc when ic=ic90 rise=1
if tba < 0 | tbb < 0 | tbc < 0
  echo "error: a bias current never reached 90% of its final value"
  quit 1
end

* BYPASS STATE
* Closed (above VDDA less 0.1 V) just before each FILT edge and open (under 0.1 V) at the end; in
* case e, closed from the end of the ramp to the end of the run.
let state_ok = 1
foreach case a b c d
  let closed = -1
  let opened = -1
  meas tran closed min v(bypass_{$case}) from=19.9m to=20m
  meas tran opened max v(bypass_{$case}) from=29m to=30m
  if closed < vdd_level - 0.1 | opened > 0.1 | opened < -0.1
    echo "error: bypass of case {$case} not closed before FILT rose or not open after it"
    let state_ok = 0
  end
end
let held = -1
meas tran held min v(bypass_e) from=0.5m to=30m
let held_margin = 1000*(held - v(vdda_e)[n])
echo "bypass_held_without_vddd_mv = $&held_margin"

* SETTLING
* VCONT within 2 mV of its value at the end of the run, well after each bypass has opened, from
* the start of each ramp
let settle_max = 0
foreach case a b c d e
  let err = abs(v(vcont_{$case}) - v(vcont_{$case})[n])
  let ts = -1
  meas tran ts when err=2m fall=last
  if ts < 0
    echo "error: VCONT of case {$case} never within 2 mV"
    quit 1
  end
  let settle_{$case} = 1000*ts
end
let settle_d = settle_d - 1
foreach case a b c d e
  let tsm = settle_{$case}
  echo "settle_{$case}_ms = $&tsm"
  if tsm > settle_max
    let settle_max = tsm
  end
end

let bias_start = 1000*max(tba, tbb)
let s1 = 1000*tba
let s2 = 1000*tbb
let s3 = 1000*tbc
echo "bias_start_ms = $&bias_start"
echo "bias_start_10us_ms = $&s1"
echo "bias_start_500us_ms = $&s2"
echo "bias_start_5ms_ms = $&s3"
echo "settle_ms = $&settle_max"

* STEP AT THE BYPASS OPENING
* VCONT less VLOOP just after FILT rises, against just before, on the 5 ms ramp
let dv = v(vcont_c) - v(vloop_c)
let before = 0
let after = 0
meas tran before find dv at=24.9m
meas tran after find dv at=25.2m
let step = 1000*(after - before)
echo "bypass_step_5ms_mv = $&step"

let vcf = v(vcont_c)[n]
let pdf = 1000*max(max(abs(v(pdrep_a)[n]), abs(v(pdrep_b)[n])), abs(v(pdrep_c)[n]))
let pdd = 1000*v(pdrep_d)[n]
let pdmin = 0
meas tran pdmin min v(pdrep_d) from=0 to=1m
let pdminmv = 1000*pdmin
let ibias = 1e9*ia[n]
echo "vcont_final_v = $&vcf"
echo "pdrep_final_mv = $&pdf"
echo "pdrep_irep_first_final_mv = $&pdd"
echo "pdrep_irep_first_lowest_mv = $&pdminmv"
echo "vbn_unit_current_na = $&ibias"
if state_ok = 0
  quit 1
end
.endc
.end
