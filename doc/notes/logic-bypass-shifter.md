# Bypass shifter

The gate-line filter's bypass is driven by the sequencer's FILT through its own level shifter, `ls_safe` (xschem/ls_safe.sch). It is the plain shifter with a supply detector added, so that the bypass is closed whenever VDDD is absent and start-up does not depend on the order of the supplies. OUT follows FILT, and OUT_B drives the loop's BYPASS line.

| device | W / L (um) | reason |
|---|---|---|
| M15, diode to VDDA | 0.42 / 20 | drops D one threshold under VDDA, so M16 sees at most about 1 V of gate drive with VDDD up |
| M16, gate on VDDD | 0.42 / 20 | lifts D while VDDD is absent |
| M18, gate on VDDD | 0.42 / 1 | holds D at ground while VDDD is up |
| M19, D on the latch node X | 2 / 0.5 | pulls X low, so OUT settles low and OUT_B high, and overpowers the latch's 0.42 um PMOS |

With VDDD up, D sits at ground and M19 is off, so the shifter switches as the plain one does. The detector's only current is M16's leakage through the diode, 0.004 to 5.5 nA over the corners and crossings.

## Diode stack that did not lift D

The first detector lifted D with three diode-connected PMOS (0.42 / 20 each) from VDDA and pulled it down with M18. With VDDD gone, D only floats up to VDDA less three nearly idle diode drops. At ss_cold (3.0 V) that left M19 too weak, and after VDDD fell at 60 us in the ls bench the bypass line stayed at 0 V (bypass_without_vddd_error_mv = 3000). Its static current at ff_hot was also 50 nA, because each diode had more than 1 V across it with D held low. With one diode and a PMOS gated by VDDD itself, D rises to about one threshold under VDDA without VDDD, and the static current fell to 2 nA at ff_hot.

## Results

benches/ls.sp drives both shifters from the same input into 2 pF lines. A third instance has its own supplies: VDDA ramps up with VDDD at 0 V, VDDD comes up at 20 to 30 us and falls at 60 to 70 us, and FILT follows VDDD high. bypass_without_vddd_error_mv is the bypass line's worst distance from its expected level at 18 us (VDDA), 55 us (0 V) and 99 us (VDDA). Runs of `signoff sim` on the schematic, this machine.

| corner | ls_safe_delay_ns | ls_safe_static_na | bypass_without_vddd_error_mv |
|---|---|---|---|
| tt | 3.19 | 0.085 | 0.0000 |
| ss_cold | 4.08 | 0.0039 | 0.0000 |
| ff_hot | 2.81 | 2.0 | 0.0000 |
| fs_cold_high (3.6 V, 1.62 V) | 3.21 | 5.5 | 0.0000 |
| sf_hot_high | 3.16 | 1.97 | 0.0000 |

The other crossings lie between these. Without this detector, the plain shifter's latch kept the bypass open at ss_cold, fs_cold_high, fs_cold_low and ss_cold_res_low when VDDD never came up, and VCONT then settled through the filter in 29.4 ms (startup case e).
