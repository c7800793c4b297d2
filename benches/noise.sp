noise: read noise of the column chain and the gate line, referred to the floating diffusion
.include $ROOT/spice/loop.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/photodiode.spice

* SUPPLY AND CONTROL LEVELS
vdd vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* LOOP AND GATE LINE
xloop pdrep vcont vbp vbn vdda 0 loop
xbias_lines vbp vbn vdda 0 bias_lines
xgl vcont far 0 gate_line
irep pdrep 0 5p

* REPLICA SHOT NOISE
* Each injector copies a resistor's thermal noise current onto PDREP and carries no DC. The control
* block sets each resistance after the operating point, so that 4kT/R equals the shot noise it stands for.
vn_irep n_irep 0 0
rn_irep n_irep 0 1e10
fn_irep pdrep 0 vn_irep 1
hn_irep sense_irep 0 vn_irep 1
vn_rep_cg n_rep_cg 0 0
rn_rep_cg n_rep_cg 0 1e10
fn_rep_cg pdrep 0 vn_rep_cg 1
hn_rep_cg sense_rep_cg 0 vn_rep_cg 1

* COLUMN
* Pixel 0 is selected, SHS is closed and SHR open, so COL drives C_S1. XFER is closed for the gains and
* opened for the noise on C_S1, as in the row. Sources hold every FD at its reset level, where a dark
* read takes both samples. vgate_probe carries an AC probe into the column's gates alone, for the
* gate line's transfer to each PD.
xcolumn pd0 pd1 pd2 pd3 fd0 fd1 fd2 fd3 far_column lo lo lo lo lo hi hi hi
+ shs shs_b lo hi xfer xfer_b vrst outs outr vbp vbn vdda 0 column
vgate_probe far far_column dc 0 ac 0
vshs shs 0 {vdd}
vshs_b shs_b 0 0
vxfer xfer 0 {vdd}
vxfer_b xfer_b 0 0
xreference vrst vdda 0 rst_ref
vfd0 fd0 0 dc 1.3 ac 1
vfd1 fd1 0 1.3
vfd2 fd2 0 1.3
vfd3 fd3 0 1.3

* PHOTODIODES AT 1, 4.5 AND 20 PA
xpd0 pd0 0 photodiode
xpd1 pd1 0 photodiode
xpd2 pd2 0 photodiode
xpd3 pd3 0 photodiode
ipd0 pd0 0 dc 1p ac 0
ipd1 pd1 0 dc 4.5p ac 0
ipd2 pd2 0 dc 20p ac 0
ipd3 pd3 0 4.5p

* GATE CAPACITANCE OF ONE PIXEL
* PD at 0 V and FD mid-swing, gate at the loop's VCONT; its gate current at 1 kHz gives cgg, wire included.
xpixel_cgg 0 fdq gq lo hi fdq hi vdda 0 pixel
vgq gq 0 dc 0.37 ac 1
vfdq fdq 0 0.8

* REPLICA AT ITS OPERATING POINT
xreplica_alone pdrq vcq vdda 0 replica
vcq vcq 0 0.37
vpdrq pdrq 0 0
hrq sense_rep 0 vpdrq 1

* SAMPLING CAPACITORS
* All switches open. The first pair is seen with its switches and the second buffer's inputs.
xdds_cap colc lo hi lo hi cs1c cr1c vdda 0 dds
xbuf_cap cs1c cr1c lo hi outsc outrc vbnc vdda 0 buf2
vbnc vbnc 0 1
vcolc colc 0 2.5
vcs1c cs1c 0 dc 2.5 ac 0
vcr1c cr1c 0 dc 2.5 ac 0
voutsc outsc 0 dc 1.7 ac 0
voutrc outrc 0 dc 1.7 ac 0

* SECOND BUFFER ALONE
* Inputs held by sources at the COL level and XFER closed, so OUTS carries only the followers', sinks'
* and switches' noise on C_S2. A bias block of its own gives VBN the column's noise and load.
xbuf_noise cs1n cr1n hi lo outsn outrn vbnn vdda 0 buf2
xbias_noise vbpn vbnn ibn vdda 0 bias
xbias_lines_noise vbpn vbnn vdda 0 bias_lines
vcs1n cs1n 0 2.5
vcr1n cr1n 0 2.5

.control
save v(vdda) v(vbn) v(vcont) v(pdrep) v(vrst) v(xcolumn.col) v(xcolumn.cs1) v(outs) v(pd0) v(pd1) v(pd2)
save i(vfd0) i(vgq) i(vpdrq) i(vcs1c) i(vcr1c) i(voutsc) i(voutrc)

* OPERATING POINT
* The FD sits one reset pedestal below VRST, 0.19 to 0.21 V for the drawn pixel (reset_supply).
op
let vdd_level = v(vdda)
set vddv = $&vdd_level
let fd_level = v(vrst) - 0.2
set fdv = $&fd_level
alter vfd0 dc = $fdv
alter vfd1 dc = $fdv
alter vfd2 dc = $fdv
alter vfd3 dc = $fdv
op
let vc = v(vcont)
let vp = v(pdrep)
let vcol = v(xcolumn.cs1)
let vcolumn = v(xcolumn.col)
set vcolumnv = $&vcolumn
let vout = v(outs)
let vbn_level = v(vbn)
set vcv = $&vc
set vpv = $&vp
set vcolv = $&vcol
set voutv = $&vout
set vbnv = $&vbn_level
alter vgq dc = $vcv
alter vcq dc = $vcv
alter vpdrq dc = $vpv
alter vcolc dc = $vcolv
alter vcs1c dc = $vcolv
alter vcr1c dc = $vcolv
alter vcs1n dc = $vcolv
alter vcr1n dc = $vcolv
alter voutsc dc = $voutv
alter voutrc dc = $voutv
alter vbnc dc = $vbnv
if abs(vp) > 0.02
  echo "noise: the loop did not settle, PDREP at $&vp V"
  quit 1
end
op
let icg = abs(i(vpdrq))
set icgv = $&icg
let pd1pa = 1000*v(pd0)
let pd4p5pa = 1000*v(pd1)
let pd20pa = 1000*v(pd2)
set pd1pav = $&pd1pa
set pd4p5pav = $&pd4p5pa
set pd20pav = $&pd20pa

* GAINS, C_FD AND THE GATE LINE
ac lin 1 1k 1k
let gain_col = abs(v(xcolumn.col))
let gain_cs1 = abs(v(xcolumn.cs1))
let gain_out = abs(v(outs))
let cfd = abs(imag(i(vfd0)))/(2*pi*1000)
let cgg = abs(imag(i(vgq)))/(2*pi*1000)
let cgl3 = 65536*cgg/3
set gain_colv = $&gain_col
set gain_cs1v = $&gain_cs1
set gain_outv = $&gain_out
set cfdv = $&cfd
set cggv = $&cgg
set cgl3v = $&cgl3
alter @c.xgl.c1[capacitance] = $cgl3v
alter @c.xgl.c2[capacitance] = $cgl3v
alter @c.xgl.c3[capacitance] = $cgl3v
if (gain_col < 0.3) | (gain_col > 1.1) | (gain_out < 0.2) | (gain_out > 1.1)
  echo "noise: chain gains out of range, FD to COL $&gain_col, FD to OUTS $&gain_out"
  quit 1
end
if (cfd < 0.5e-15) | (cfd > 20e-15) | (cgg < 0.5e-15) | (cgg > 50e-15)
  echo "noise: capacitance out of range, C_FD $&cfd, cgg $&cgg"
  quit 1
end

* SAMPLING CAPACITANCES
alter @vfd0[acmag] = 0
alter @vgq[acmag] = 0
alter @vcs1c[acmag] = 1
alter @vcr1c[acmag] = 1
alter @voutsc[acmag] = 1
alter @voutrc[acmag] = 1
ac lin 1 1k 1k
let cs1 = abs(imag(i(vcs1c)))/(2*pi*1000)
let cr1 = abs(imag(i(vcr1c)))/(2*pi*1000)
let cs2 = abs(imag(i(voutsc)))/(2*pi*1000)
let cr2 = abs(imag(i(voutrc)))/(2*pi*1000)
set cs1v = $&cs1
set cr1v = $&cr1
set cs2v = $&cs2
set cr2v = $&cr2
if (min(cs1, cr1) < 0.1e-12) | (max(cs1, cr1) > 2e-12) | (min(cs2, cr2) < 0.1e-12) | (max(cs2, cr2) > 2e-12)
  echo "noise: sampling capacitance out of range"
  quit 1
end

* C_PD: PHOTODIODE AND CG SOURCE
* Read at 100 kHz, well above each PD node's pole, from the imaginary part of its admittance.
alter @vcs1c[acmag] = 0
alter @vcr1c[acmag] = 0
alter @voutsc[acmag] = 0
alter @voutrc[acmag] = 0
alter @ipd0[acmag] = 1
alter @ipd1[acmag] = 1
alter @ipd2[acmag] = 1
ac lin 1 100k 100k
let cpd0 = abs(imag(1/v(pd0)))/(2*pi*1e5)
let cpd1 = abs(imag(1/v(pd1)))/(2*pi*1e5)
let cpd2 = abs(imag(1/v(pd2)))/(2*pi*1e5)
set cpd0v = $&cpd0
set cpd1v = $&cpd1
set cpd2v = $&cpd2
if (min(cpd0, min(cpd1, cpd2)) < 1e-15) | (max(cpd0, max(cpd1, cpd2)) > 50e-15)
  echo "noise: C_PD out of range"
  quit 1
end
alter @ipd0[acmag] = 0
alter @ipd1[acmag] = 0
alter @ipd2[acmag] = 0

* GATE LINE TO EACH PD
* The drawn pixels' devices carry no stable names, so the gate-line term is the noise at the line's
* far end times this transfer, on the grid of the PD noise runs below.
alter @vgate_probe[acmag] = 1
ac dec 20 1 10meg
set gate_plot = $curplot
alter @vgate_probe[acmag] = 0
alter @vfd0[acmag] = 1

* REPLICA CG NOISE AGAINST 2QI
* The noise runs need every device's spectrum, so the save list ends here.
delete all
noise v(sense_rep) vfd0 lin 2 10k 11k 1
setplot previous
let ratio = onoise_spectrum[0]^2/(2*echarge*$icgv)
set ratiov = $&ratio
if ratio > 1
  let missing = 0
else
  let missing = 1 - ratio
end
set missingv = $&missing

* SHOT NOISE INJECTORS
* R = 2kT/(qI) from each resistor's own temperature. The CG's share is the part of 2qI its channel noise lacks.
let tk = @rn_irep[temp] + 273.15
let irep_dc = @irep[dc]
set tkv = $&tk
set irepv = $&irep_dc
let r_irep = 2*boltz*tk/(echarge*irep_dc)
let r_rep_cg = 2*boltz*tk/(echarge*$icgv*max(missing, 1e-6))
set r_irepv = $&r_irep
set r_rep_cgv = $&r_rep_cg
alter @rn_irep[resistance] = $r_irepv
alter @rn_rep_cg[resistance] = $r_rep_cgv
let want_irep = sqrt(2*echarge*irep_dc)
let want_rep_cg = sqrt(2*echarge*$icgv*max(missing, 1e-6))
set want_irepv = $&want_irep
set want_rep_cgv = $&want_rep_cg
noise v(sense_irep) vfd0 lin 2 1k 1.1k 1
setplot previous
let err_irep = abs(onoise_spectrum[0]/$want_irepv - 1)
set err_irepv = $&err_irep
noise v(sense_rep_cg) vfd0 lin 2 1k 1.1k 1
setplot previous
let err_rep_cg = abs(onoise_spectrum[0]/$want_rep_cgv - 1)
let err_irep = $err_irepv
if (err_irep > 0.01) | (err_rep_cg > 0.01)
  echo "noise: injected density off 2qI by $&err_irep (IREP) and $&err_rep_cg (replica CG)"
  quit 1
end

* GATE LINE AND PD-NODE NOISE AT EACH PD
* What the PD node has beyond the gate line is the pixel's own CG, with the photodiode junction, and is
* printed apart as pd_node_cg_e. With the photocurrent's shot noise, the charge that crosses the CG in an
* integration is a Poisson count, so that noise is the photon shot noise of the signal, not read noise.
noise v(far) vfd0 dec 20 1 10meg 1
setplot previous
let s_far = onoise_spectrum^2
set far_plot = $curplot

noise v(pd0) vfd0 dec 20 1 10meg 1
setplot previous
let s_gl = {$far_plot}.s_far*abs({$gate_plot}.v(pd0))^2
let p_all = integ(onoise_spectrum^2)
let p_gl = integ(s_gl)
let n = length(p_all) - 1
let gl_e = sqrt(2*p_gl[n])*$cpd0v/echarge
let cg_e = sqrt(2*max(p_all[n] - p_gl[n], 0))*$cpd0v/echarge
let ratio_gl = p_gl[n]/p_all[n]
set gl0 = $&gl_e
set cg0 = $&cg_e
set share0 = $&ratio_gl

noise v(pd1) vfd0 dec 20 1 10meg 1
setplot previous
let s_gl = {$far_plot}.s_far*abs({$gate_plot}.v(pd1))^2
let p_all = integ(onoise_spectrum^2)
let p_gl = integ(s_gl)
let n = length(p_all) - 1
let gl_e = sqrt(2*p_gl[n])*$cpd1v/echarge
let cg_e = sqrt(2*max(p_all[n] - p_gl[n], 0))*$cpd1v/echarge
let ratio_gl = p_gl[n]/p_all[n]
set gl1 = $&gl_e
set cg1 = $&cg_e
set share1 = $&ratio_gl

noise v(pd2) vfd0 dec 20 1 10meg 1
setplot previous
let s_gl = {$far_plot}.s_far*abs({$gate_plot}.v(pd2))^2
let p_all = integ(onoise_spectrum^2)
let p_gl = integ(s_gl)
let n = length(p_all) - 1
let gl_e = sqrt(2*p_gl[n])*$cpd2v/echarge
let cg_e = sqrt(2*max(p_all[n] - p_gl[n], 0))*$cpd2v/echarge
let ratio_gl = p_gl[n]/p_all[n]
set gl2 = $&gl_e
set cg2 = $&cg_e
set share2 = $&ratio_gl
let share_max = max(max($share0, $share1), $share2)
if share_max > 1.001
  echo "noise: the gate-line part exceeds the whole PD-node noise ($&share_max)"
  quit 1
end

* PIXEL FOLLOWER, SELECT AND COLUMN LOAD ON COL
* The kit's closed switch gives negative thermal noise, and the drawn switches carry no stable names,
* so the switches are opened and COL is read without C_S1 (0.5 pF beside about 3 pF), which slightly
* overstates the term. The sampling switches' own noise is the sampled kT/C below. The difference of
* two samples 6.5 us apart (SHS falls at clock 30, SHR at clock 95) weights the spectrum by
* 2(1 - cos(2 pi f T)), averaged here over each frequency step.
alter vxfer dc = 0
alter vxfer_b dc = $vddv
alter vshs dc = 0
alter vshs_b dc = $vddv
op
let dcol = abs(v(xcolumn.col) - $vcolumnv)
if dcol > 1e-3
  echo "noise: COL moved $&dcol V with the switches open"
  quit 1
end
noise v(xcolumn.col) vfd0 dec 50 1k 1g 1
setplot previous
let s = onoise_spectrum^2
let t_dds = 6.5e-6
let f = real(frequency)
let n = length(f)
let fa = f[0,n-2]
let fb = f[1,n-1]
let w = 2 - 2*(sin(2*pi*t_dds*fb) - sin(2*pi*t_dds*fa))/(2*pi*t_dds*(fb - fa))
let p_col = mean(0.5*(s[0,n-2] + s[1,n-1])*w*(fb - fa))*(n - 1)
set p_colv = $&p_col
if vecmin(s) < -1e-6*vecmax(s)
  echo "noise: negative column spectrum"
  quit 1
end

* SECOND BUFFER ON C_S2
noise v(outsn) vfd0 dec 20 1 1g 1
setplot previous
let s = onoise_spectrum^2
let s = s - onoise.m.xbuf_noise.xmns.msky130_fd_pr__nfet_g5v0d10v5^2
let s = s - onoise.m.xbuf_noise.xmps.msky130_fd_pr__pfet_g5v0d10v5^2
let s = s - onoise.m.xbuf_noise.xmdns.msky130_fd_pr__nfet_g5v0d10v5^2
let s = s - onoise.m.xbuf_noise.xmdps.msky130_fd_pr__pfet_g5v0d10v5^2
let p = integ(s)
let p_buf = p[length(p) - 1]
set p_bufv = $&p_buf
if vecmin(s) < -1e-6*vecmax(s)
  echo "noise: negative buffer spectrum after removing the switches"
  quit 1
end

* TERMS IN ELECTRONS AT THE FD
let q = echarge
let kt = boltz*$tkv
let cfd = $cfdv
let column_line = sqrt($p_colv)/$gain_colv*cfd/q
let ktc_first = sqrt(kt*(1/$cs1v + 1/$cr1v))/$gain_cs1v*cfd/q
let ktc_second = sqrt(kt*(1/$cs2v + 1/$cr2v))/$gain_outv*cfd/q
let buffer = sqrt(2*$p_bufv)/$gain_outv*cfd/q
let gate_line = max(max($gl0, $gl1), $gl2)
let pd_node_cg = max(max($cg0, $cg1), $cg2)
let read_noise = sqrt(column_line^2 + ktc_first^2 + ktc_second^2 + buffer^2 + gate_line^2)
let reset_noise = sqrt(kt*cfd)/q

let gl_1pa = $gl0
let gl_4p5pa = $gl1
let gl_20pa = $gl2
let cg_1pa = $cg0
let cg_4p5pa = $cg1
let cg_20pa = $cg2
let c_fd_ff = 1e15*cfd
let c_pd_1pa_ff = 1e15*$cpd0v
let c_pd_4p5pa_ff = 1e15*$cpd1v
let c_pd_20pa_ff = 1e15*$cpd2v
let c_pd_ff = max(max(c_pd_1pa_ff, c_pd_4p5pa_ff), c_pd_20pa_ff)
let c_s1_ff = 1e15*$cs1v
let c_r1_ff = 1e15*$cr1v
let c_s2_ff = 1e15*$cs2v
let c_r2_ff = 1e15*$cr2v
let c_gl_pf = 3e12*$cgl3v
let gfc = $gain_colv
let gfs = $gain_cs1v
let gfo = $gain_outv
let ratio_cg = $ratiov
let pd1pa = $pd1pav
let pd4p5pa = $pd4p5pav
let pd20pa = $pd20pav
let icg_pa = 1e12*$icgv

echo "read_noise_e = $&read_noise"
echo "reset_noise_e = $&reset_noise"
echo "column_line_e = $&column_line"
echo "ktc_first_e = $&ktc_first"
echo "ktc_second_e = $&ktc_second"
echo "buffer_e = $&buffer"
echo "gate_line_e = $&gate_line"
echo "gate_line_1pa_e = $&gl_1pa"
echo "gate_line_4p5pa_e = $&gl_4p5pa"
echo "gate_line_20pa_e = $&gl_20pa"
echo "pd_node_cg_e = $&pd_node_cg"
echo "pd_node_cg_1pa_e = $&cg_1pa"
echo "pd_node_cg_4p5pa_e = $&cg_4p5pa"
echo "pd_node_cg_20pa_e = $&cg_20pa"
echo "c_fd_ff = $&c_fd_ff"
echo "c_pd_ff = $&c_pd_ff"
echo "c_pd_1pa_ff = $&c_pd_1pa_ff"
echo "c_pd_4p5pa_ff = $&c_pd_4p5pa_ff"
echo "c_pd_20pa_ff = $&c_pd_20pa_ff"
echo "c_s1_ff = $&c_s1_ff"
echo "c_r1_ff = $&c_r1_ff"
echo "c_s2_ff = $&c_s2_ff"
echo "c_r2_ff = $&c_r2_ff"
echo "c_gl_pf = $&c_gl_pf"
echo "gain_fd_col = $&gfc"
echo "gain_fd_cs1 = $&gfs"
echo "gain_fd_out = $&gfo"
echo "rep_cg_current_pa = $&icg_pa"
echo "rep_cg_noise_2qi_ratio = $&ratio_cg"
echo "pd_1pa_mv = $&pd1pa"
echo "pd_4p5pa_mv = $&pd4p5pa"
echo "pd_20pa_mv = $&pd20pa"
.endc
.end
