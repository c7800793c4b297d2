lag: one pixel on the loop through 80 us frames across a photocurrent step
.include $ROOT/spice/loop.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/spice/controls.spice
.include $ROOT/benches/photodiode.spice

* CASES
* 1 dark to 4 pA, 2 4 pA to dark, 3 4 to 20 pA, 4 20 to 4 pA, 5 one 100 pA frame between 4 pA
* frames, 6 one 100 pA frame from 4 pA, then dark. A run holds i_first for n_first frames,
* i_second for n_second frames and i_third after them.
* The bright frame is about 2.4 times the FD's swing. At 200 pA ngspice stopped at ss_cold
* (timestep too small at PD0, with the photodiode and the FD both forward-biased near -0.29 V).
.param lag_case=1
.param i_first = {lag_case == 1 ? 0 : lag_case == 4 ? 20e-12 : 4e-12}
.param i_second = {lag_case == 2 ? 0 : lag_case == 3 ? 20e-12 : lag_case >= 5 ? 100e-12 : 4e-12}
.param i_third = {lag_case == 2 || lag_case == 6 ? 0 : lag_case == 3 ? 20e-12 : 4e-12}
.param n_first = 3
.param n_second = {lag_case >= 5 ? 1 : 0}
.param n_third = {lag_case == 2 || lag_case == 6 ? 60 : lag_case == 1 ? 16 : 12}
.param t_lead = 10u
.param t_frame = 80u
.param t_step = {t_lead + n_first*t_frame + 7.6u}
.param t_step2 = {t_step + n_second*t_frame}
.csparam lag_case = {lag_case}
.csparam i_first = {i_first}
.csparam i_second = {i_second}
.csparam i_third = {i_third}
.csparam n_first = {n_first}
.csparam n_second = {n_second}
.csparam n_third = {n_third}
.csparam t_lead = {t_lead}
.csparam t_frame = {t_frame}

* SUPPLIES
vddcol VDDA 0 {vdd}
vddref VDDA_REF 0 {vdd}
vddbias VDDA_BIAS 0 {vdd}
vddls VDDA_LS 0 {vdd}

* LOOP, GATE LINE AND BIAS LINES
xloop PDREP VLOOP VCONT_NEAR BYPASS VBP VBN VDDA_BIAS 0 loop
vbypass BYPASS 0 0
xgate_line VCONT_NEAR VCONT 0 gate_line
xbias_lines VBP VBN VDDA_BIAS 0 bias_lines
irep PDREP 0 5p

* DEVICE UNDER TEST
xcolumn PD0 PD1 PD2 PD3 FD0 FD1 FD2 FD3 VCONT RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3
+ SHS SHS_B SHR SHR_B XFER XFER_B VRST OUTS OUTR VBP VBN VDDA 0 column
xrst_ref VRST BYPASS VDDA_REF 0 rst_ref
couts OUTS 0 0.5p
coutr OUTR 0 0.5p

* PHOTODIODES
* Pixel 0 steps at the start of an integration, 0.1 us after its RST falls. Rows 1 to 3 stay in
* reset at 4 pA.
xpd0 PD0 0 photodiode
xpd1 PD1 0 photodiode
xpd2 PD2 0 photodiode
xpd3 PD3 0 photodiode
ipd0 PD0 0 pwl(0 {i_first} {t_step} {i_first} {t_step + 10n} {i_second} {t_step2 + 20n} {i_second}
+ {t_step2 + 30n} {i_third})
ipd1 PD1 0 4p
ipd2 PD2 0 4p
ipd3 PD3 0 4p

* ROW 0 SLOT AT LOGIC LEVEL
* Every pixel idles in reset with its row released until t_lead, as the sequencer holds them in
* reset. The slot repeats every frame: SEL_B low 0 to 10 us, SHS 2 to 3 us, RST 3.5 to 7.5 us,
* SHR 8.5 to 9.5 us, XFER 10.5 to 21.5 us.
vsel0 SEL_B_IN0_drive 0 pulse({vddd} 0 {t_lead} 2n 2n {10u - 2n} {t_frame})
rsel0 SEL_B_IN0_drive SEL_B_IN0 50
vrst0 RST_IN0_drive 0 pulse({vddd} 0 {t_lead + 7.5u} 2n 2n {76u - 2n} {t_frame})
rrst0 RST_IN0_drive RST_IN0 50
vshs SHS_IN_drive 0 pulse(0 {vddd} {t_lead + 2u} 2n 2n {1u - 2n} {t_frame})
rshs SHS_IN_drive SHS_IN 50
vshr SHR_IN_drive 0 pulse(0 {vddd} {t_lead + 8.5u} 2n 2n {1u - 2n} {t_frame})
rshr SHR_IN_drive SHR_IN 50
vxfer XFER_IN_drive 0 pulse(0 {vddd} {t_lead + 10.5u} 2n 2n {11u - 2n} {t_frame})
rxfer XFER_IN_drive XFER_IN 50

* OTHER ROWS HELD IN RESET
vsel1 SEL_B_IN1_drive 0 {vddd}
rsel1 SEL_B_IN1_drive SEL_B_IN1 50
vrst1 RST_IN1_drive 0 {vddd}
rrst1 RST_IN1_drive RST_IN1 50
vsel2 SEL_B_IN2_drive 0 {vddd}
rsel2 SEL_B_IN2_drive SEL_B_IN2 50
vrst2 RST_IN2_drive 0 {vddd}
rrst2 RST_IN2_drive RST_IN2 50
vsel3 SEL_B_IN3_drive 0 {vddd}
rsel3 SEL_B_IN3_drive SEL_B_IN3 50
vrst3 RST_IN3_drive 0 {vddd}
rrst3 RST_IN3_drive RST_IN3 50

* LEVEL SHIFTERS AND LINE LOADS
vddd VDDD 0 {vddd}
xcontrols RST_IN0 RST_IN1 RST_IN2 RST_IN3 SEL_B_IN0 SEL_B_IN1 SEL_B_IN2 SEL_B_IN3 SHS_IN SHR_IN XFER_IN
+ RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B VDDD VDDA_LS 0 controls
xline_loads RST0 RST1 RST2 RST3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SHS SHS_B SHR SHR_B XFER XFER_B 0 control_loads

* OTHER COLUMNS OF EACH ROW
* Row 0's other FDs are discharged by 1.0 V before every reset after the first, so each of its
* resets draws a full row's charge from VRST.
xnet VRST 0 vrst_net
xrow0 VRST RST0 FD_ROW0 0 vrst_row
irow0 FD_ROW0 0 pulse(0 76.5n {t_lead + 67.5u} 10n 10n 10u {t_frame})
xrow1 VRST RST1 FD_ROW1 0 vrst_row
xrow2 VRST RST2 FD_ROW2 0 vrst_row
xrow3 VRST RST3 FD_ROW3 0 vrst_row

.save v(FD0) v(PD0) v(VCONT) v(PDREP) v(OUTS) v(OUTR) v(VRST)

.control
let frames = n_first + n_second + n_third
let stop = t_lead + frames*t_frame + 22u
set stop_time = $&stop
* chgtol comes down from its 10 fC default to 0.1 fC, because the FD holds about 3 fC a volt and
* the default leaves its charge out of the time-step control. With it, 100 ns steps give the 10 ns
* charges within 0.03%.
option chgtol=1e-16
tran 100n $stop_time

* SAMPLES OF EACH INTEGRATION
* Integration k runs from the reset sample at SHR of slot k to the signal sample at SHS of slot k+1;
* its pair leaves buf2 after the XFER of slot k+1, as OUTR (reset k+1) less OUTS (signal k).
let fd_reset = vector(frames)
let fd_signal = vector(frames)
let pd_reset = vector(frames)
let pd_signal = vector(frames)
let vcont_reset = vector(frames)
let out_pair = vector(frames)
let current = vector(frames)
let k = 0
while k < frames
  let t_reset = t_lead + k*t_frame + 9.5u
  let t_signal = t_reset + t_frame - 6.5u
  let t_pair = t_signal + 18u
  set t_reset_s = $&t_reset
  set t_signal_s = $&t_signal
  set t_pair_s = $&t_pair
  let vr = -99
  let vs = -99
  let pr = -99
  let ps = -99
  let vc = -99
  let op = -99
  let os = -99
  meas tran vr find v(FD0) at=$t_reset_s
  meas tran vs find v(FD0) at=$t_signal_s
  meas tran pr find v(PD0) at=$t_reset_s
  meas tran ps find v(PD0) at=$t_signal_s
  meas tran vc find v(VCONT) at=$t_reset_s
  meas tran op find v(OUTR) at=$t_pair_s
  meas tran os find v(OUTS) at=$t_pair_s
  if vr = -99 | vs = -99 | pr = -99 | ps = -99 | vc = -99 | op = -99 | os = -99
    echo "error: a sample of integration $&k failed"
    quit 1
  end
  let fd_reset[k] = vr
  let fd_signal[k] = vs
  let pd_reset[k] = pr
  let pd_signal[k] = ps
  let vcont_reset[k] = vc
  let out_pair[k] = op - os
  if k < n_first
    let current[k] = i_first
  else
    if k < n_first + n_second
      let current[k] = i_second
    else
      let current[k] = i_third
    end
  end
  let k = k + 1
end

* FD CAPACITANCE FROM A STEADY 4 PA FRAME
* The last frame before the step where the run starts at 4 pA, else the run's last frame.
let t_int = t_frame - 6.5u
if abs(i_first - 4e-12) < 1e-14
  let cal = n_first - 1
else
  let cal = frames - 1
end
if abs(current[cal] - 4e-12) > 1e-14
  echo "error: no 4 pA frame to take C_FD from"
  quit 1
end
let c_fd = 4e-12*t_int/(fd_reset[cal] - fd_signal[cal])
let charge = c_fd*(fd_reset - fd_signal)/echarge
let ideal = current*t_int/echarge

* SETTLING AFTER THE LAST STEP
* The reference is 0 for dark and the run's last frame otherwise, because C_FD comes from a 4 pA
* frame and a steady 20 pA frame reads up to 1.5% under I*T/q.
let first_after = n_first + n_second
let last = frames - 1
if i_third = 0
  let reference = 0
else
  let reference = charge[last]
end
let tolerance = max(0.01*abs(reference), 10)
let settle = -1
let k = last
while k >= first_after
  if abs(charge[k] - reference) > tolerance
    let settle = k - first_after + 2
    break
  end
  let k = k - 1
end
if settle = -1
  let settle = 1
end
if settle > last - first_after + 1
  let settle = -1
end

* TABLE OF FRAMES
echo "frame,photocurrent_pa,ideal_e,charge_e,error_e,fd_reset_v,fd_signal_v,pd_reset_mv,pd_signal_mv,vcont_v,out_pair_mv" > lag.csv
let k = 0
while k < frames
  let n = k - first_after + 1
  let ipa = 1e12*current[k]
  let q = charge[k]
  let qi = ideal[k]
  let e = q - qi
  let fr = fd_reset[k]
  let fs = fd_signal[k]
  let pr = 1000*pd_reset[k]
  let ps = 1000*pd_signal[k]
  let vc = vcont_reset[k]
  let op = 1000*out_pair[k]
  echo "$&n,$&ipa,$&qi,$&q,$&e,$&fr,$&fs,$&pr,$&ps,$&vc,$&op" >> lag.csv
  let k = k + 1
end

* FIGURES
let cfd_ff = 1e15*c_fd
let q_before = charge[first_after - 1]
let q_first = charge[first_after]
let q_second = charge[first_after + 1]
let q_last = charge[last]
let i_last = ideal[last]
let pd_last_mv = 1000*pd_reset[last]
echo "c_fd_ff = $&cfd_ff"
echo "charge_before_step_e = $&q_before"
echo "charge_frame_1_e = $&q_first"
echo "charge_frame_2_e = $&q_second"
echo "charge_last_e = $&q_last"
echo "ideal_last_e = $&i_last"
echo "settle_frames = $&settle"
let last_change = charge[last] - charge[last - 1]
echo "pd_last_mv = $&pd_last_mv"
echo "last_change_e = $&last_change"
.endc
.end
