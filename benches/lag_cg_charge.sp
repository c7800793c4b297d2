lag_cg_charge: charge that the pixel's CG moves onto the FD as its photodiode falls

* ONE PIXEL, FD HELD AT ITS RESET LEVEL
* VCONT at the loop's value at tt. A 1 kHz probe on PD gives the FD's current per volt of PD.
vdd vdda 0 {vdd}
xpix pd fd vcont rst selb vrst col vdda 0 pixel
vfd fd 0 1.3
vgate vcont 0 0.376
vpd pd 0 dc 0.21 ac 1
vrst vrst 0 1.3
vrstg rst 0 0
vsel selb 0 {vdd}
vcol col 0 {vdd}

.control
save i(vfd) i(vpd)
echo "pd_mv,c_fd_lift_ff,g_source_ps" > cg_charge.csv
foreach level 0.25 0.21 0.15 0.10 0.05 0.02 0.008 -0.05 -0.1 -0.2
  alter vpd dc = $level
  ac lin 1 1k 1k
  let lift = -1e15*imag(i(vfd))/(2*pi*1000)
  let gs = 1e12*abs(real(i(vfd)))
  let mv = 1000*$level
  echo "$&mv,$&lift,$&gs" >> cg_charge.csv
  if abs($level - 0.008) < 1e-6
    set lift_4pa = $&lift
  end
  if abs($level - 0.21) < 1e-6
    set lift_dark = $&lift
  end
end
echo "lift_dark_ff = $lift_dark"
echo "lift_4pa_ff = $lift_4pa"
.endc
.end
