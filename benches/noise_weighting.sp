noise_weighting: seeded transient check of the gate-line noise weighted over an integration
.include $ROOT/spice/loop.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/photodiode.spice

* SUPPLY AND CONTROL LEVELS
vdd vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* LOOP AND GATE LINE
* BYPASS low, so the gate line hangs from VLOOP through the filter as in normal operation.
xloop pdrep vloop vcont bypass vbp vbn vdda 0 loop
vbypass bypass 0 0
xbias_lines vbp vbn vdda 0 bias_lines
xgl vcont far 0 gate_line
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

* INJECTED LOOP NOISE
* vrandom holds a unit Gaussian value for 20 us at a time (hold below), drawn from the run's seed. It
* stays at zero for the first 20 us, so the transient starts from the operating point and the filter has
* no initial error to settle. ginject puts it on PDREP as a current, where IREP's and the replica CG's
* shot noise enter, so it reaches the line through the loop and the filter as the loop's own noise does.
* A source in series with the line's near end would instead see C_F against the line, a shelf of 0.03
* above 20 Hz.
vrandom random 0 dc 0 ac 1 trrandom(2 20u 20u 1 0)
ginject 0 pdrep random 0 0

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
set hold = 20e-6
set points = 50
set fstart = 0.1
set fstop = 10meg
set stop = 1.03
set settle = 30e-3
set blocks = 20

* benches/noise_weighting.tcl reads every file written here
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vl = v(vloop)
let vp = v(pdrep)
set vlv = $&vl
set vpv = $&vp
if abs(vp) > 0.02
  echo "noise_weighting: the loop did not settle, PDREP at $&vp V"
  quit 1
end
alter vcq dc = $vlv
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

* DENSITY OF THE LOOP
* The loop's own noise at VLOOP, where it leaves for the filter, referred to the injected current by
* the input noise of a unit gain. VLOOP carries neither the filter's nor the line's noise. Its plateau
* lies between the OTA's flicker corner and the PDREP pole, and must be flat within 10%.
alter @ginject[gain] = 1
noise v(vloop) vrandom dec $points $fstart $fstop
setplot previous
let f = real(frequency)
let s_in = inoise_spectrum^2
let plateau = (f ge 20) & (f le 1000)
let s0 = mean(s_in*plateau)/mean(plateau)
let high = vecmax(s_in*plateau)
let low = vecmin(s_in*plateau + (1 - plateau)*high)
if high > 1.1*low
  echo "noise_weighting: the loop's noise at VLOOP has no plateau from 20 Hz to 1 kHz ($&low to $&high A^2/Hz)"
  quit 1
end
let gain = sqrt(s0/(2*$hold))
let shot = 2*echarge*(@irep[dc] + $icgv)
set gainv = $&gain
set s0v = $&s0
set shotv = $&shot
alter @ginject[gain] = $gainv

* C_PD OF EACH PIXEL
alter @vrandom[acmag] = 0
alter @ipd_a[acmag] = 1
alter @ipd_b[acmag] = 1
ac lin 1 100k 100k
let cpd_a = abs(imag(1/v(pda)))/(2*pi*1e5)
let cpd_b = abs(imag(1/v(pdb)))/(2*pi*1e5)
set cpd_av = $&cpd_a
set cpd_bv = $&cpd_b
if (min(cpd_a, cpd_b) < 1e-15) | (max(cpd_a, cpd_b) > 50e-15)
  echo "noise_weighting: C_PD out of range, $&cpd_a and $&cpd_b F"
  quit 1
end
alter @ipd_a[acmag] = 0
alter @ipd_b[acmag] = 0
alter @vrandom[acmag] = 1

* TRANSFER TO EACH PD
* From vrandom at the sized gain, on the noise bench's grid
ac dec $points $fstart $fstop
let pda_re = real(v(pda))
let pda_im = imag(v(pda))
let pdb_re = real(v(pdb))
let pdb_im = imag(v(pdb))
wrdata transfers.data pda_re pda_im pdb_re pdb_im

* MEASURED SCALARS
let hold_s = $hold
let c_pd_1pa_f = $cpd_av
let c_pd_20pa_f = $cpd_bv
let injected_density = sqrt($s0v)
let injected_2qi_ratio = $s0v/$shotv
let injected_sigma_a = $gainv
print hold_s c_pd_1pa_f c_pd_20pa_f injected_density injected_2qi_ratio injected_sigma_a > scalars.txt

* SEEDED TRANSIENT
* V_PD is resampled on a 0.5 us grid after the settling time, and its change over each lag is taken at
* every grid point. The record is cut into blocks for the spread of the mean square. The filter starts
* at its operating point, so the 30 ms dropped cover the loop's and the PDs' poles alone. The filter's
* slow state (tau about 0.3 s) still builds up over the record, which moves the 3 ms mean square by
* less than T/(2 tau), 0.6%, at the start and less after.
delete all
save v(pda) v(pdb)
tran 0.5u $stop 0 5u
linearize v(pda) v(pdb)
let step = 0.5e-6
let first = $settle/step
let last = length(v(pda)) - 1
if last < $stop/step - 10
  echo "noise_weighting: the transient stopped early, $&last points"
  quit 1
end

* BLOCK MEAN SQUARES
* Lags of 75.5 us, 3.0 ms, 75.5 us and 150 us, in grid steps
let block_count = $blocks
print block_count > blocks.txt
compose lags values 151 6000 151 300
foreach k 0 1 2 3
  if $k < 2
    let v_pd = v(pda)
  else
    let v_pd = v(pdb)
  end
  let lag = lags[$k]
  let lag_{$k}_s = lag*step
  print lag_{$k}_s >> blocks.txt
  let dv = v_pd[first + lag, last] - v_pd[first, last - lag]
  let block = floor(length(dv)/$blocks)
  let b = 0
  dowhile b < $blocks
    let piece = dv[b*block, (b + 1)*block - 1]
    let ms_{$k}_{$&b} = mean(piece*piece)
    print ms_{$k}_{$&b} >> blocks.txt
    let b = b + 1
  end
end
.endc
.end
