pdbias: photodiode bias of pixels on the common-gate loop while their FD falls 1.0 V
.include $ROOT/spice/loop.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/benches/photodiode.spice

* LOOP AND GATE LINE
vdd vdda 0 {vdd}
xloop pdrep vcont vbp vbn vdda 0 loop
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
xfd_metal fdr 0 fd_metal
xpdr pdr 0 photodiode
ipdr pdr 0 4.5p
xload col_row vbp vdda col_load
xreference vrst_ref vdda 0 rst_ref
xvrst_net vrst_ref 0 vrst_net

* PIXELS AT 1, 4.5 AND 20 PA
* Reset held on, so each FD follows VRST down 1.0 V from the FD's own reset level.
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
vsel selb 0 {vdd}
vcol col 0 1.5

* OTA FLOOR
* The output cascode leaves saturation about 3 kT/q above its folding node.
but ut 0 v = 8.617333e-5*(temper + 273.15)

.control
save v(fdr) v(vrst_ref)
tran 10n 5u
let fd_reset = -1
meas tran fd_reset find v(fdr) at=4u
if fd_reset <= 0
  echo "error: no FD reset level"
  quit 1
end
let fd_low = fd_reset - 1.0
echo "fd_reset_v = $&fd_reset"
set fd_top = $&fd_reset
set fd_bottom = $&fd_low
destroy all
* Without a reset the sweep starts from the transient's last state and lands on a wrong loop point.
reset
save v(pd1) v(pd2) v(pd3) v(fd1) v(pdrep) v(vcont) v(xloop.xota.fr) v(ut)
dc vrst $fd_top $fd_bottom -0.05
let pdmax = max(max(vecmax(v(pd1)), vecmax(v(pd2))), vecmax(v(pd3)))
let pdmin = min(min(vecmin(v(pd1)), vecmin(v(pd2))), vecmin(v(pd3)))
if abs(pdmax) >= abs(pdmin)
  let signed = 1000*pdmax
else
  let signed = 1000*pdmin
end
let worst = abs(signed)
let fd_start = v(fd1)[0]
let fd_end = v(fd1)[length(v(fd1)) - 1]
echo "fd_sweep_start_v = $&fd_start"
echo "fd_sweep_end_v = $&fd_end"
let vc = vecmin(v(vcont))
let floor = vecmax(v(xloop.xota.fr) + 3*v(ut))
let margin = 1000*(vc - floor)
let pdrep = 1000*vecmax(abs(v(pdrep)))
let span1 = 1000*(vecmax(v(pd1)) - vecmin(v(pd1)))
let span3 = 1000*(vecmax(v(pd3)) - vecmin(v(pd3)))
let p1 = 1000*v(pd1)[0]
let p2 = 1000*v(pd2)[0]
let p3 = 1000*v(pd3)[0]
echo "pd_bias_mv = $&worst"
echo "pd_bias_signed_mv = $&signed"
echo "pd_1pa_mv = $&p1"
echo "pd_4p5pa_mv = $&p2"
echo "pd_20pa_mv = $&p3"
echo "pd_fd_sweep_1pa_mv = $&span1"
echo "pd_fd_sweep_20pa_mv = $&span3"
echo "vcont_v = $&vc"
echo "ota_floor_v = $&floor"
echo "ota_floor_margin_mv = $&margin"
echo "pdrep_mv = $&pdrep"
.endc
.end
