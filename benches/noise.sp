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
xvrst_net vrst 0 vrst_net
xvrst_row vrst hi fd_row 0 vrst_row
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

* PIXEL IN RESET
* RST asserted and VRST from a source at the reference's level, so v(fdr) is the FD's transfer from VRST
* while it resets.
xpixel_reset 0 fdr gr hi hi vrstr hi vdda 0 pixel
vgr gr 0 0.37
vvrstr vrstr 0 dc 1.5 ac 0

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
* Every operating point steps gmin from the start. A direct Newton attempt that fails (the switch-open
* state at tt and 0 C) leaves gmin stepping a start from which it fails too, and the transient fallback
* then leaves the bias block off.
option noopiter
save v(vdda) v(vbn) v(vcont) v(pdrep) v(vrst) v(xcolumn.col) v(xcolumn.cs1) v(outs) v(pd0) v(pd1) v(pd2) v(fdr)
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
let vrst_level = v(vrst)
set vrstv = $&vrst_level
set vcv = $&vc
set vpv = $&vp
set vcolv = $&vcol
set voutv = $&vout
set vbnv = $&vbn_level
alter vgq dc = $vcv
alter vgr dc = $vcv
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
alter vvrstr dc = $vrstv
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

* GAINS, C_FD, THE GATE LINE AND THE SAMPLING CAPACITANCES
* The sampling fixtures share no node with the column or the gate fixture, so one run drives them all.
alter @vcs1c[acmag] = 1
alter @vcr1c[acmag] = 1
alter @voutsc[acmag] = 1
alter @voutrc[acmag] = 1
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
alter @vfd0[acmag] = 0
alter @vgq[acmag] = 0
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

* GATE LINE AND RESET TRANSFERS
* The drawn pixels' devices carry no stable names, so the gate-line term is the noise at the line's
* far end times the transfer to each PD. Every spectrum below is taken on this run's grid. It starts at
* 0.1 Hz, well under the 53 Hz below which the weight of a 3 ms integration falls as f^2, and the first
* decade must hold under 1% of each weighted integral.
set points = 50
set fstart = 0.1
set fstop = 10meg
alter @vgate_probe[acmag] = 1
alter @vvrstr[acmag] = 1
ac dec $points $fstart $fstop
set gate_plot = $curplot
alter @vgate_probe[acmag] = 0
alter @vvrstr[acmag] = 0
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

* GATE-LINE SPECTRUM BY SOURCE
noise v(far) vfd0 dec $points $fstart $fstop 1
setplot previous
set far_plot = $curplot
let f = real(frequency)
let f_ac = real({$gate_plot}.frequency)
let n = length(f)
let n_ac = length(f_ac)
if abs(n - n_ac) > 0
  echo "noise: the gate-line noise run has $&n points and the AC transfer $&n_ac"
  quit 1
end
let grid_error = vecmax(abs(f/f_ac - 1))
if grid_error > 1e-9
  echo "noise: the gate-line noise run and the AC transfer are on different grids ($&grid_error)"
  quit 1
end
let s_all = onoise_spectrum^2
let s_ota = 0*s_all
foreach device xm0 xm1 xm2 xm3 xm8 xm9 xm10 xm11 xm12 xm14 xm16 xm17 xm18 xm19 xm20 xm22 xm23 xm24 xm26
  let s_ota = s_ota + onoise.m.xloop.xota.{$device}.msky130_fd_pr__pfet_g5v0d10v5^2
end
foreach device xm4 xm5 xm6 xm7 xm13 xm15 xm21 xm25 xm27 xm28
  let s_ota = s_ota + onoise.m.xloop.xota.{$device}.msky130_fd_pr__nfet_g5v0d10v5^2
end
let s_replica = onoise_rn_irep^2 + onoise_rn_rep_cg^2
let s_replica = s_replica + onoise.m.xloop.xreplica.xm1.msky130_fd_pr__nfet_g5v0d10v5^2
let s_replica = s_replica + onoise.m.xloop.xreplica.xm2.msky130_fd_pr__nfet_g5v0d10v5^2
let s_replica = s_replica + onoise_d.xloop.xreplica.xd1.dsky130_fd_pr__model__parasitic__diode_pd2nw^2
let s_wire = onoise_r.xgl.r1^2 + onoise_r.xgl.r2^2 + onoise_r.xgl.r3^2
let s_bias = onoise_r.xloop.xbias.xr1.rbody^2 + onoise_r.xloop.xbias.xr1.rhead^2
let s_bias = s_bias + onoise_r.xloop.xbias.xr2.rbody^2 + onoise_r.xloop.xbias.xr2.rhead^2
foreach device xm1 xm2 xm5 xm8 xm9 xm10
  let s_bias = s_bias + onoise.m.xloop.xbias.{$device}.msky130_fd_pr__pfet_g5v0d10v5^2
end
foreach device xm3 xm4 xm6 xm11 xm12 xm7_1 xm7_2 xm7_3 xm7_4 xm7_5 xm7_6 xm7_7 xm7_8 xm7_9 xm7_10
  let s_bias = s_bias + onoise.m.xloop.xbias.{$device}.msky130_fd_pr__nfet_g5v0d10v5^2
end

* GATE LINE WEIGHTED OVER EACH INTEGRATION
* The charge that the gate line moves onto the FD is C_PD times the change of V_PD from reset release
* to SHS, so the PD spectrum takes 2(1 - cos 2 pi f T), averaged over each frequency step. T is the
* four-row frame and the longest integration before 1.0 V of charge fills C_FD, each photocurrent with
* its own transfer and C_PD. The sqrt(2) C_PD limit takes the two ends as uncorrelated.
let fa = f[0,n-2]
let fb = f[1,n-1]
let df = fb - fa
let t_frame = 75.5e-6
let c_fd_line = $cfdv

* WEIGHTING OF A KNOWN SPECTRUM
* A single pole 1/(1 + (f/fp)^2) integrates to pi fp (1 - exp(-2 pi fp T)) under the weight. The grid
* must give that within 1% for a pole at the loop's f_u and one far above it, at the frame and at 3 ms.
foreach pole 100 10e3
  foreach period 75.5e-6 3e-3
    let s_test = 1/(1 + (f/$pole)^2)
    let m_test = 0.5*(s_test[0,n-2] + s_test[1,n-1])*df
    let x = 2*pi*$period
    let w = 2 - 2*(sin(x*fb) - sin(x*fa))/(x*df)
    let exact = pi*$pole*(1 - exp(-2*pi*$pole*$period))
    let test_error = abs(mean(m_test*w)*(n-1)/exact - 1)
    if test_error > 0.01
      echo "noise: the weighted integral misses a known single-pole spectrum by $&test_error"
      quit 1
    end
  end
end

* EACH PHOTOCURRENT AT THE FRAME AND AT ITS LONGEST INTEGRATION
compose c_pd values $cpd0v $cpd1v $cpd2v
compose i_pd values @ipd0[dc] @ipd1[dc] @ipd2[dc]
foreach k 0 1 2
  let h = abs({$gate_plot}.v(pd$k))^2
  let m_all = 0.5*(s_all[0,n-2]*h[0,n-2] + s_all[1,n-1]*h[1,n-1])*df
  let m_ota = 0.5*(s_ota[0,n-2]*h[0,n-2] + s_ota[1,n-1]*h[1,n-1])*df
  let m_replica = 0.5*(s_replica[0,n-2]*h[0,n-2] + s_replica[1,n-1]*h[1,n-1])*df
  let m_wire = 0.5*(s_wire[0,n-2]*h[0,n-2] + s_wire[1,n-1]*h[1,n-1])*df
  let m_bias = 0.5*(s_bias[0,n-2]*h[0,n-2] + s_bias[1,n-1]*h[1,n-1])*df
  let electrons = c_pd[$k]/echarge
  let t_long = c_fd_line*1.0/i_pd[$k]
  let x = 2*pi*t_frame
  let w_frame = 2 - 2*(sin(x*fb) - sin(x*fa))/(x*df)
  let x = 2*pi*t_long
  let w_long = 2 - 2*(sin(x*fb) - sin(x*fa))/(x*df)
  let p_limit = 2*mean(m_all)*(n-1)
  let p_frame = mean(m_all*w_frame)*(n-1)
  let p_long = mean(m_all*w_long)*(n-1)
  let w = w_long
  let t = t_long
  if p_frame > p_long
    let w = w_frame
    let t = t_frame
  end
  let p_worst = mean(m_all*w)*(n-1)
  let low_share = mean(m_all[0,$points - 1]*w_long[0,$points - 1])*$points/p_long
  let high_share = mean(m_all[n - 1 - $points,n-2])*$points/mean(m_all)/(n-1)
  if (low_share > 0.01) | (high_share > 0.01)
    echo "noise: gate-line integral not converged at photocurrent $k (first decade $&low_share, last $&high_share)"
    quit 1
  end
  let gl_limit = sqrt(p_limit)*electrons
  let gl_frame = sqrt(p_frame)*electrons
  let gl_long = sqrt(p_long)*electrons
  let gl_worst = sqrt(p_worst)*electrons
  let gl_ota = sqrt(mean(m_ota*w)*(n-1))*electrons
  let gl_replica = sqrt(mean(m_replica*w)*(n-1))*electrons
  let gl_wire = sqrt(mean(m_wire*w)*(n-1))*electrons
  let gl_bias = sqrt(mean(m_bias*w)*(n-1))*electrons
  let parts = (mean((m_ota + m_replica + m_wire + m_bias)*w)*(n-1))/p_worst
  let t_long_us = 1e6*t_long
  let t_us = 1e6*t
  set plim$k = $&p_limit
  set gllimit$k = $&gl_limit
  set glframe$k = $&gl_frame
  set gllong$k = $&gl_long
  set gl$k = $&gl_worst
  set glota$k = $&gl_ota
  set glreplica$k = $&gl_replica
  set glwire$k = $&gl_wire
  set glbias$k = $&gl_bias
  set glparts$k = $&parts
  set tlong$k = $&t_long_us
  set tworst$k = $&t_us
end

* WORST PHOTOCURRENT
* The per-device spectra add up to the whole exactly, so the 0.5% left for the parts covers rounding and
* the column's own devices, and a device missing from a list above stops the bench.
compose gl values $gl0 $gl1 $gl2
compose p_gate_line values $plim0 $plim1 $plim2
compose gl_ota values $glota0 $glota1 $glota2
compose gl_replica values $glreplica0 $glreplica1 $glreplica2
compose gl_wire values $glwire0 $glwire1 $glwire2
compose gl_bias values $glbias0 $glbias1 $glbias2
compose gl_parts values $glparts0 $glparts1 $glparts2
compose t_worst values $tworst0 $tworst1 $tworst2
compose current_pa values 1 4.5 20
set worst = 0
if $gl1 > $gl0
  set worst = 1
end
if gl[2] > gl[$worst]
  set worst = 2
end
let gate_line_worst = gl[$worst]
let gate_line_ota_worst = gl_ota[$worst]
let gate_line_replica_worst = gl_replica[$worst]
let gate_line_wire_worst = gl_wire[$worst]
let gate_line_bias_worst = gl_bias[$worst]
let gate_line_parts_worst = gl_parts[$worst]
let worst_current = current_pa[$worst]
let worst_t = t_worst[$worst]
set glworstv = $&gate_line_worst
set glotav = $&gate_line_ota_worst
set glreplicav = $&gate_line_replica_worst
set glwirev = $&gate_line_wire_worst
set glbiasv = $&gate_line_bias_worst
set glpartsv = $&gate_line_parts_worst
set glcurrentv = $&worst_current
set gltv = $&worst_t
let parts_error = abs(gate_line_parts_worst - 1)
if parts_error > 0.005
  echo "noise: the gate-line sources add up to $&gate_line_parts_worst of the whole"
  quit 1
end

* PD-NODE NOISE AT EACH PD
* What the PD node has beyond the gate line is the pixel's own CG, with the photodiode junction, and is
* printed apart as pd_node_cg_e. With the photocurrent's shot noise, the charge that crosses the CG in an
* integration is a Poisson count, so that noise is the photon shot noise of the signal, not read noise.
foreach k 0 1 2
  noise v(pd$k) vfd0 dec $points $fstart $fstop
  setplot previous
  let s = onoise_spectrum^2
  let n = length(s)
  let f = real(frequency)
  let p_all = mean(0.5*(s[0,n-2] + s[1,n-1])*(f[1,n-1] - f[0,n-2]))*(n-1)
  let p_gl = 0.5*{$far_plot}.p_gate_line[$k]
  let cg_e = sqrt(2*max(p_all - p_gl, 0))*{$far_plot}.c_pd[$k]/echarge
  let share = p_gl/p_all
  set cg$k = $&cg_e
  set share$k = $&share
end
let share_max = max(max($share0, $share1), $share2)
if share_max > 1.001
  echo "noise: the gate-line part exceeds the whole PD-node noise ($&share_max)"
  quit 1
end

* VRST BETWEEN THE TWO RESETS OF A PAIR
* The two samples of a pair come from two resets, each of which leaves VRST's noise on the FD. The VRST
* net limits the band: the reference's loop, into the array's load, puts 99% of VRST's noise power
* below 7 to 18 kHz (vrst_band_khz), while the reset device holds the FD to VRST up to above 1 GHz
* (fd_reset_band_mhz, its on-resistance with C_FD). The reset fixture's transfer is applied anyway.
* vrst_e takes the two resets as independent, which counts VRST's flicker noise down to the grid's
* start. The pair's own difference, with its resets one integration plus 4.5 us apart, cancels the
* flicker below 1/T and is printed apart as vrst_pair_e.
noise v(vrst) vfd0 dec $points $fstart $fstop
setplot previous
let f = real(frequency)
let n = length(f)
let f_ac = real({$gate_plot}.frequency)
let n_ac = length(f_ac)
if abs(n - n_ac) > 0
  echo "noise: the VRST noise run has $&n points and the reset transfer $&n_ac"
  quit 1
end
let grid_error = vecmax(abs(f/f_ac - 1))
if grid_error > 1e-9
  echo "noise: the VRST noise run and the reset transfer are on different grids ($&grid_error)"
  quit 1
end
let h_reset = {$gate_plot}.v(fdr)
let h_low = abs(h_reset[0])
if abs(h_low - 1) > 0.01
  echo "noise: the reset fixture does not follow VRST ($&h_low)"
  quit 1
end
let s = onoise_spectrum^2*abs(h_reset)^2
let fa = f[0,n-2]
let fb = f[1,n-1]
let df = fb - fa
let m = 0.5*(s[0,n-2] + s[1,n-1])*df
let p_vrst = mean(m)*(n-1)
let high_share = mean(m[n - 1 - $points,n-2])*$points/p_vrst
if high_share > 0.01
  echo "noise: VRST noise not converged at the top of the grid ($&high_share in the last decade)"
  quit 1
end
let cumulative = integ(s)
let below = cumulative lt 0.99*cumulative[n-1]
let band_index = mean(below)*n
let vrst_band = 1e-3*f[band_index]
let x = h_reset[n-1]
let fd_band = 1e-6*f[n-1]*real(x)/(-imag(x))
let t_pair_long = 1e-6*(max(max($tlong0, $tlong1), $tlong2) + 4.5)
let x = 2*pi*t_pair_long
let w_long = 2 - 2*(sin(x*fb) - sin(x*fa))/(x*df)
let x = 2*pi*80e-6
let w_frame = 2 - 2*(sin(x*fb) - sin(x*fa))/(x*df)
let p_pair = max(mean(m*w_long), mean(m*w_frame))*(n-1)
let vrst_e = sqrt(2*p_vrst)*$cfdv/echarge
let vrst_pair_e = sqrt(p_pair)*$cfdv/echarge
let vrst_uv = 1e6*sqrt(p_vrst)
set vrstv = $&vrst_e
set vrstpairv = $&vrst_pair_e
set vrstuvv = $&vrst_uv
set vrstbandv = $&vrst_band
set fdbandv = $&fd_band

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
let gate_line = $glworstv
let vrst = $vrstv
let pd_node_cg = max(max($cg0, $cg1), $cg2)
let read_noise = sqrt(column_line^2 + ktc_first^2 + ktc_second^2 + buffer^2 + gate_line^2 + vrst^2)
let reset_noise = sqrt(kt*cfd)/q

let gl_limit = max(max($gllimit0, $gllimit1), $gllimit2)
let gl_ota = $glotav
let gl_replica = $glreplicav
let gl_wire = $glwirev
let gl_bias = $glbiasv
let gl_parts = $glpartsv
let gl_current = $glcurrentv
let gl_t = $gltv
let gl_1pa = $gl0
let gl_4p5pa = $gl1
let gl_20pa = $gl2
let gl_1pa_frame = $glframe0
let gl_4p5pa_frame = $glframe1
let gl_20pa_frame = $glframe2
let gl_1pa_long = $gllong0
let gl_4p5pa_long = $gllong1
let gl_20pa_long = $gllong2
let gl_1pa_limit = $gllimit0
let gl_4p5pa_limit = $gllimit1
let gl_20pa_limit = $gllimit2
let t_1pa = $tlong0
let t_4p5pa = $tlong1
let t_20pa = $tlong2
let vrst_pair = $vrstpairv
let vrst_uv = $vrstuvv
let vrst_band = $vrstbandv
let fd_band = $fdbandv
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
echo "vrst_e = $&vrst"
echo "gate_line_limit_e = $&gl_limit"
echo "gate_line_ota_e = $&gl_ota"
echo "gate_line_replica_e = $&gl_replica"
echo "gate_line_wire_e = $&gl_wire"
echo "gate_line_bias_e = $&gl_bias"
echo "gate_line_parts_ratio = $&gl_parts"
echo "gate_line_worst_pa = $&gl_current"
echo "gate_line_worst_us = $&gl_t"
echo "gate_line_1pa_e = $&gl_1pa"
echo "gate_line_4p5pa_e = $&gl_4p5pa"
echo "gate_line_20pa_e = $&gl_20pa"
echo "gate_line_1pa_frame_e = $&gl_1pa_frame"
echo "gate_line_4p5pa_frame_e = $&gl_4p5pa_frame"
echo "gate_line_20pa_frame_e = $&gl_20pa_frame"
echo "gate_line_1pa_long_e = $&gl_1pa_long"
echo "gate_line_4p5pa_long_e = $&gl_4p5pa_long"
echo "gate_line_20pa_long_e = $&gl_20pa_long"
echo "gate_line_1pa_limit_e = $&gl_1pa_limit"
echo "gate_line_4p5pa_limit_e = $&gl_4p5pa_limit"
echo "gate_line_20pa_limit_e = $&gl_20pa_limit"
echo "t_long_1pa_us = $&t_1pa"
echo "t_long_4p5pa_us = $&t_4p5pa"
echo "t_long_20pa_us = $&t_20pa"
echo "vrst_pair_e = $&vrst_pair"
echo "vrst_noise_uv = $&vrst_uv"
echo "vrst_band_khz = $&vrst_band"
echo "fd_reset_band_mhz = $&fd_band"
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
