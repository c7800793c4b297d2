pdbias: photodiode bias of pixels on the common-gate loop while their FD falls 1.0 V
.include $ROOT/spice/loop.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/photodiode.spice

* LOOP AND GATE LINE
* The bypass is open, as in normal operation.
vdd vdda 0 {vdd}
vbypass bypass 0 0
xloop pdrep vloop vcont bypass vbp vbn vdda 0 loop
xgl vcont far 0 gate_line
irep pdrep 0 5p

* RESET LEVEL OF THE FD
* One pixel is reset in a read slot, its row selected and COL on a column load, through a level
* shifter from VRST of rst_ref on the array's VRST net. Its FD after reset starts the sweep below.
vddd_source vddd_pad 0 {vddd}
rddd vddd_pad vddd 50
vrst_in rst_in_drive 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
rrst_in rst_in_drive rst_in 50
xrst_shift rst_in rst_row rst_row_b vddd vdda 0 ls
crst_line rst_row 0 1.5p
vsel_row sel_row 0 0
xpixr pdr fdr far rst_row sel_row vrst_ref col_row vdda 0 pixel
xpdr pdr 0 photodiode
ipdr pdr 0 4.5p
xload col_row vbp vdda col_load
xreference vrst_ref bypass vdda 0 rst_ref
xvrst_net vrst_ref 0 vrst_net

* PIXELS AT 1, 4.5 AND 20 PA
* Reset held on, so each FD follows VRST down 1.0 V from the FD's own reset level. The rows are
* selected onto a column load, because an unselected follower's source floats and leaves the DC
* solution of the whole deck ill-conditioned.
xpix1 pd1 fd1 far rst selb vrst col vdda 0 pixel
xpix2 pd2 fd2 far rst selb vrst col vdda 0 pixel
xpix3 pd3 fd3 far rst selb vrst col vdda 0 pixel
xpd1 pd1 0 photodiode
xpd2 pd2 0 photodiode
xpd3 pd3 0 photodiode
ipd1 pd1 0 1p
ipd2 pd2 0 4.5p
ipd3 pd3 0 20p
vrst vrst 0 1.3
vrstg rst 0 {vdd}
vsel selb 0 0
xload_sweep col vbp vdda col_load

* OTA FLOOR
* The output cascode leaves saturation about 3 kT/q above its folding node. The OTA drives VLOOP,
* which VCONT follows through the filter.
but ut 0 v = 8.617333e-5*(temper + 273.15)

.control
* The sweep runs first, from the operating point, over every reset level a corner can give. Run after
* the transient, the loop's DC solution jumped to a false state part way down the sweep.
save v(pd1) v(pd2) v(pd3) v(fd1) v(pdrep) v(vcont) v(vloop) v(xloop.xota.fr) v(ut)
dc vrst 1.9 0.1 -0.01
set sweep_plot = $curplot
save v(fdr) v(vrst_ref)
tran 10n 5u
let fd_reset = -1
meas tran fd_reset find v(fdr) at=4u
if fd_reset <= 1.1 | fd_reset >= 1.9
  echo "error: FD reset level outside the sweep"
  quit 1
end
echo "fd_reset_v = $&fd_reset"
set fd_top = $&fd_reset
setplot $sweep_plot

* WINDOW OF THE SWEEP
* The points from the FD's reset level down by 1.0 V, to within half a step.
let inside = (v(fd1) le ($fd_top + 0.005)) & (v(fd1) ge ($fd_top - 1.005))
let pd1w = v(pd1)*inside
let pd2w = v(pd2)*inside
let pd3w = v(pd3)*inside
let fdw = v(fd1)*inside
let fd_start = vecmax(fdw)
let fd_end = vecmin(v(fd1)*inside + 10*(1 - inside))
echo "fd_sweep_start_v = $&fd_start"
echo "fd_sweep_end_v = $&fd_end"
let pdmax = max(max(vecmax(pd1w), vecmax(pd2w)), vecmax(pd3w))
let pdmin = min(min(vecmin(pd1w), vecmin(pd2w)), vecmin(pd3w))
if abs(pdmax) >= abs(pdmin)
  let signed = 1000*pdmax
else
  let signed = 1000*pdmin
end
let worst = abs(signed)
let vc = vecmin(v(vcont)*inside + 10*(1 - inside))
let floor = vecmax((v(xloop.xota.fr) + 3*v(ut))*inside)
let vl = vecmin(v(vloop)*inside + 10*(1 - inside))
let margin = 1000*(vl - floor)
let filter_error = 1000*vecmax(abs(v(vcont) - v(vloop))*inside)
let pdrep = 1000*vecmax(abs(v(pdrep))*inside)
let span1 = 1000*(vecmax(v(pd1)*inside - 10*(1 - inside)) - vecmin(v(pd1)*inside + 10*(1 - inside)))
let span3 = 1000*(vecmax(v(pd3)*inside - 10*(1 - inside)) - vecmin(v(pd3)*inside + 10*(1 - inside)))
let top = (v(fd1) ge ($fd_top - 0.005)) & (v(fd1) le ($fd_top + 0.005))
let p1 = 1000*mean(v(pd1)*top)/mean(top)
let p2 = 1000*mean(v(pd2)*top)/mean(top)
let p3 = 1000*mean(v(pd3)*top)/mean(top)
echo "pd_bias_mv = $&worst"
echo "pd_bias_signed_mv = $&signed"
echo "pd_1pa_mv = $&p1"
echo "pd_4p5pa_mv = $&p2"
echo "pd_20pa_mv = $&p3"
echo "pd_fd_sweep_1pa_mv = $&span1"
echo "pd_fd_sweep_20pa_mv = $&span3"
echo "vcont_v = $&vc"
echo "vloop_v = $&vl"
echo "filter_dc_error_mv = $&filter_error"
echo "ota_floor_v = $&floor"
echo "ota_floor_margin_mv = $&margin"
echo "pdrep_mv = $&pdrep"
.endc
.end
