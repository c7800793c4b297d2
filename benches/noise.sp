noise: spectra, transfers and capacitances for the read-noise estimate, referred to the floating diffusion
.include $ROOT/spice/loop.spice
.include $ROOT/spice/column.spice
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
xreference vrst bypass vdda 0 rst_ref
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
* Its gate at the loop's VLOOP, as in the loop.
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
save v(vdda) v(vbn) v(vloop) v(vcont) v(pdrep) v(vrst) v(xcolumn.col) v(xcolumn.cs1) v(outs) v(pd0) v(pd1) v(pd2) v(fdr)
save i(vfd0) i(vgq) i(vpdrq) i(vcs1c) i(vcr1c) i(voutsc) i(voutrc)

* Everything measured goes to files in the run folder, and benches/noise.tcl adds up the terms.
set wr_singlescale
set wr_vecnames
set filetype = binary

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
let vl = v(vloop)
let vp = v(pdrep)
let vcol = v(xcolumn.cs1)
let vcolumn = v(xcolumn.col)
set vcolumnv = $&vcolumn
let vout = v(outs)
let vbn_level = v(vbn)
let vrst_level = v(vrst)
set vrstv = $&vrst_level
set vcv = $&vc
set vlv = $&vl
set vpv = $&vp
set vcolv = $&vcol
set voutv = $&vout
set vbnv = $&vbn_level
alter vgq dc = $vcv
alter vgr dc = $vcv
alter vcq dc = $vlv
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
let pd0_mv = 1000*v(pd0)
let pd1_mv = 1000*v(pd1)
let pd2_mv = 1000*v(pd2)
set pd0v = $&pd0_mv
set pd1v = $&pd1_mv
set pd2v = $&pd2_mv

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
* far end times the transfer to each PD. Every spectrum below that meets a transfer is taken on this
* run's grid. It starts at 0.1 Hz, well under the 53 Hz below which the weight of a 3 ms integration
* falls as f^2.
set points = 50
set fstart = 0.1
set fstop = 10meg
alter @vgate_probe[acmag] = 1
alter @vvrstr[acmag] = 1
ac dec $points $fstart $fstop
let pd0_re = real(v(pd0))
let pd0_im = imag(v(pd0))
let pd1_re = real(v(pd1))
let pd1_im = imag(v(pd1))
let pd2_re = real(v(pd2))
let pd2_im = imag(v(pd2))
let reset_re = real(v(fdr))
let reset_im = imag(v(fdr))
wrdata transfers.data pd0_re pd0_im pd1_re pd1_im pd2_re pd2_im reset_re reset_im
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

* GATE-LINE SPECTRUM OF EVERY DEVICE
* Written whole, as a binary raw file, so that the script groups the devices by instance path and a
* device added to the loop later is counted without a list to keep up.
noise v(far) vfd0 dec $points $fstart $fstop 1
setplot previous
write gate_line_noise.raw

* PD-NODE NOISE AT EACH PD
foreach k 0 1 2
  noise v(pd$k) vfd0 dec $points $fstart $fstop
  setplot previous
  wrdata pd{$k}_noise.data onoise_spectrum
end

* VRST
noise v(vrst) vfd0 dec $points $fstart $fstop
setplot previous
wrdata vrst_noise.data onoise_spectrum

* PIXEL FOLLOWER, SELECT AND COLUMN LOAD ON COL
* The kit's closed switch gives negative thermal noise, and the drawn switches carry no stable names,
* so the switches are opened and COL is read without C_S1 (0.5 pF beside about 3 pF), which slightly
* overstates the term. The sampling switches' own noise is the sampled kT/C. The grid starts at 0.1 Hz
* for the frame-store difference, whose samples lie up to a long integration apart.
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
noise v(xcolumn.col) vfd0 dec 50 0.1 1g
setplot previous
wrdata column_noise.data onoise_spectrum

* SECOND BUFFER ON C_S2
* The script removes the four XFER switches, whose closed-switch noise is not physical.
noise v(outsn) vfd0 dec 20 1 1g 1
setplot previous
wrdata buffer_noise.data onoise_spectrum
+ onoise.m.xbuf_noise.xmns.msky130_fd_pr__nfet_g5v0d10v5 onoise.m.xbuf_noise.xmps.msky130_fd_pr__pfet_g5v0d10v5
+ onoise.m.xbuf_noise.xmdns.msky130_fd_pr__nfet_g5v0d10v5 onoise.m.xbuf_noise.xmdps.msky130_fd_pr__pfet_g5v0d10v5

* MEASURED SCALARS
let temperature_k = $tkv
let c_fd_f = $cfdv
let c_gl_f = 3*$cgl3v
let gain_fd_col = $gain_colv
let gain_fd_cs1 = $gain_cs1v
let gain_fd_out = $gain_outv
let c_s1_f = $cs1v
let c_r1_f = $cr1v
let c_s2_f = $cs2v
let c_r2_f = $cr2v
let c_pd0_f = $cpd0v
let c_pd1_f = $cpd1v
let c_pd2_f = $cpd2v
let i_pd0_a = @ipd0[dc]
let i_pd1_a = @ipd1[dc]
let i_pd2_a = @ipd2[dc]
let v_pd0_mv = $pd0v
let v_pd1_mv = $pd1v
let v_pd2_mv = $pd2v
let rep_cg_current_a = $icgv
let rep_cg_noise_2qi_ratio = $ratiov
print temperature_k c_fd_f c_gl_f > scalars.txt
print gain_fd_col gain_fd_cs1 gain_fd_out >> scalars.txt
print c_s1_f c_r1_f c_s2_f c_r2_f >> scalars.txt
print c_pd0_f c_pd1_f c_pd2_f i_pd0_a i_pd1_a i_pd2_a v_pd0_mv v_pd1_mv v_pd2_mv >> scalars.txt
print rep_cg_current_a rep_cg_noise_2qi_ratio >> scalars.txt
.endc
.end
