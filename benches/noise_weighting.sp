noise_weighting: seeded transient check of the gate-line noise weighted over an integration
.include $ROOT/spice/loop.spice
.include $ROOT/benches/photodiode.spice

* SUPPLY AND CONTROL LEVELS
vdd vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* LOOP
xloop pdrep vcont vbp vbn vdda 0 loop
irep pdrep 0 5p

* REPLICA SHOT NOISE
* As in the noise bench: each injector copies a resistor's thermal noise onto PDREP, with R set after the
* operating point so that 4kT/R is the shot noise it stands for.
vn_irep n_irep 0 0
rn_irep n_irep 0 1e10
fn_irep pdrep 0 vn_irep 1
vn_rep_cg n_rep_cg 0 0
rn_rep_cg n_rep_cg 0 1e10
fn_rep_cg pdrep 0 vn_rep_cg 1

* REPLICA AT ITS OPERATING POINT
xreplica_alone pdrq vcq vdda 0 replica
vcq vcq 0 0.37
vpdrq pdrq 0 0
hrq sense_rep 0 vpdrq 1

* GATE LINE WITH THE INJECTED NOISE
* vrandom holds a unit Gaussian value for 10 us at a time, drawn from the run's seed. The control block
* sets the gain of einject from the loop's own noise density at VCONT. In series between the OTA and
* the line, the source reaches the line through the loop's own pole at f_u, as the loop's noise does.
vrandom random 0 dc 0 ac 1 trrandom(2 10u 0 1 0)
einject near vcont random 0 1
xgl near far 0 gate_line

* PIXELS AT 1 AND 20 PA
* FDs held at the reset level, so each CG stays in saturation and only the gate moves its PD.
xpixel_a pda fda far lo hi fda hi vdda 0 pixel
xpd_a pda 0 photodiode
ipd_a pda 0 dc 1p ac 0
vfda fda 0 1.3
xpixel_b pdb fdb far lo hi fdb hi vdda 0 pixel
xpd_b pdb 0 photodiode
ipd_b pdb 0 dc 20p ac 0
vfdb fdb 0 1.3

.control
option noopiter
set ts = 10e-6
set points = 50
set fstart = 0.1
set fstop = 10meg

* OPERATING POINT
op
let vc = v(vcont)
let vp = v(pdrep)
set vcv = $&vc
set vpv = $&vp
if abs(vp) > 0.02
  echo "noise_weighting: the loop did not settle, PDREP at $&vp V"
  quit 1
end
alter vcq dc = $vcv
alter vpdrq dc = $vpv
op
let icg = abs(i(vpdrq))
set icgv = $&icg

* SHOT NOISE INJECTORS
noise v(sense_rep) vrandom lin 2 10k 11k
setplot previous
let ratio = onoise_spectrum[0]^2/(2*echarge*$icgv)
let missing = max(1 - ratio, 1e-6)
let tk = @rn_irep[temp] + 273.15
let r_irep = 2*boltz*tk/(echarge*@irep[dc])
let r_rep_cg = 2*boltz*tk/(echarge*$icgv*missing)
set r_irepv = $&r_irep
set r_rep_cgv = $&r_rep_cg
alter @rn_irep[resistance] = $r_irepv
alter @rn_rep_cg[resistance] = $r_rep_cgv

* DENSITY OF THE DRIVER
* The injection is off for this run, so VCONT carries the loop's noise alone. Its density is taken on
* the plateau between the OTA's flicker corner and f_u.
alter @einject[gain] = 0
noise v(vcont) vrandom dec $points $fstart $fstop
setplot previous
let f = real(frequency)
let s = onoise_spectrum^2
let plateau = (f ge 3) & (f le 30)
let s0 = mean(s*plateau)/mean(plateau)
let gain = sqrt(s0/(2*$ts))
set gainv = $&gain
set s0v = $&s0
alter @einject[gain] = $gainv

* C_PD OF EACH PIXEL
alter @vrandom[acmag] = 0
alter @ipd_a[acmag] = 1
alter @ipd_b[acmag] = 1
ac lin 1 100k 100k
let cpd_a = abs(imag(1/v(pda)))/(2*pi*1e5)
let cpd_b = abs(imag(1/v(pdb)))/(2*pi*1e5)
set cpd_av = $&cpd_a
set cpd_bv = $&cpd_b
alter @ipd_a[acmag] = 0
alter @ipd_b[acmag] = 0
alter @vrandom[acmag] = 1

* WEIGHTED ESTIMATE
* The source's spectrum is 2 ts sinc^2(pi f ts) per unit variance, times the transfer to each PD, and is
* weighted and integrated exactly as in the noise bench.
ac dec $points $fstart $fstop
let f = real(frequency)
let n = length(f)
let fa = f[0,n-2]
let fb = f[1,n-1]
let df = fb - fa
let x = pi*f*$ts
let source = 2*$ts*(sin(x)/x)^2
compose t_case values 75.5e-6 3.0e-3 75.5e-6 150e-6
foreach k 0 1 2 3
  if $k < 2
    let s = source*abs(v(pda))^2
    let cpd = $cpd_av
  else
    let s = source*abs(v(pdb))^2
    let cpd = $cpd_bv
  end
  let m = 0.5*(s[0,n-2] + s[1,n-1])*df
  let x = 2*pi*t_case[$k]
  let w = 2 - 2*(sin(x*fb) - sin(x*fa))/(x*df)
  let estimate = sqrt(mean(m*w)*(n-1))*cpd/echarge
  let limit = sqrt(2*mean(m)*(n-1))*cpd/echarge
  set estimate$k = $&estimate
  set limit$k = $&limit
end

* SEEDED TRANSIENT
* 600 ms after 10 ms of settling. The change of V_PD over T is taken at every point of a 0.5 us grid,
* and the record is cut into six blocks for the spread of the mean square.
save v(pda) v(pdb)
tran 0.5u 610m 0 5u
linearize v(pda) v(pdb)
let step = 0.5e-6
let first = 10e-3/step
let last = length(v(pda)) - 1
if last < 610e-3/step - 10
  echo "noise_weighting: the transient stopped early, $&last points"
  quit 1
end
compose lags values 151 6000 151 300
foreach k 0 1 2 3
  if $k < 2
    let v_pd = v(pda)
    let cpd = $cpd_av
  else
    let v_pd = v(pdb)
    let cpd = $cpd_bv
  end
  let lag = lags[$k]
  let dv = v_pd[first + lag, last] - v_pd[first, last - lag]
  let count = length(dv)
  let block = floor(count/6)
  let block_ms = vector(6)
  let b = 0
  dowhile b < 6
    let piece = dv[b*block, (b + 1)*block - 1]
    let block_ms[b] = mean(piece*piece)
    let b = b + 1
  end
  let ms = mean(block_ms)
  let spread = sqrt(mean((block_ms - ms)^2)*6/5)/sqrt(6)/ms
  let transient = sqrt(ms)*cpd/echarge
  let error = 0.5*spread
  set transient$k = $&transient
  set error$k = $&error
end

* FIGURES
* Cases: 1 pA over the frame and over 3.0 ms, 20 pA over the frame and over 150 us.
compose estimate values $estimate0 $estimate1 $estimate2 $estimate3
compose transient values $transient0 $transient1 $transient2 $transient3
compose spread values $error0 $error1 $error2 $error3
compose limit values $limit0 $limit1 $limit2 $limit3
let ratio = transient/estimate
let deviation = abs(ratio - 1)/spread
let worst = vecmax(deviation)
let density_uv = 1e6*sqrt($s0v)
let c_pd_1pa_ff = 1e15*$cpd_av
let c_pd_20pa_ff = 1e15*$cpd_bv
let e_1pa_frame = estimate[0]
let t_1pa_frame = transient[0]
let r_1pa_frame = ratio[0]
let s_1pa_frame = spread[0]
let e_1pa_long = estimate[1]
let t_1pa_long = transient[1]
let r_1pa_long = ratio[1]
let s_1pa_long = spread[1]
let l_1pa = limit[1]
let e_20pa_frame = estimate[2]
let t_20pa_frame = transient[2]
let r_20pa_frame = ratio[2]
let s_20pa_frame = spread[2]
let e_20pa_long = estimate[3]
let t_20pa_long = transient[3]
let r_20pa_long = ratio[3]
let s_20pa_long = spread[3]
let l_20pa = limit[3]
echo "driver_density_uv = $&density_uv"
echo "c_pd_1pa_ff = $&c_pd_1pa_ff"
echo "c_pd_20pa_ff = $&c_pd_20pa_ff"
echo "estimate_1pa_frame_e = $&e_1pa_frame"
echo "transient_1pa_frame_e = $&t_1pa_frame"
echo "ratio_1pa_frame = $&r_1pa_frame"
echo "spread_1pa_frame = $&s_1pa_frame"
echo "estimate_1pa_3ms_e = $&e_1pa_long"
echo "transient_1pa_3ms_e = $&t_1pa_long"
echo "ratio_1pa_3ms = $&r_1pa_long"
echo "spread_1pa_3ms = $&s_1pa_long"
echo "limit_1pa_e = $&l_1pa"
echo "estimate_20pa_frame_e = $&e_20pa_frame"
echo "transient_20pa_frame_e = $&t_20pa_frame"
echo "ratio_20pa_frame = $&r_20pa_frame"
echo "spread_20pa_frame = $&s_20pa_frame"
echo "estimate_20pa_150us_e = $&e_20pa_long"
echo "transient_20pa_150us_e = $&t_20pa_long"
echo "ratio_20pa_150us = $&r_20pa_long"
echo "spread_20pa_150us = $&s_20pa_long"
echo "limit_20pa_e = $&l_20pa"
echo "worst_deviation_sigma = $&worst"
if worst > 3
  echo "noise_weighting: a transient figure lies $&worst standard errors from its estimate"
  quit 1
end
.endc
.end
