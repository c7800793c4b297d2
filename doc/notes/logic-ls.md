# Level shifter

The shifter (xschem/ls.sch) has a 1.8 V input inverter on VDDD, two g5v0d10v5 pull-downs driven by IN and its complement, a cross-coupled PMOS pair on VDDA, and two inverters in series on each latch node. OUT follows IN and OUT_B is its complement. Nothing conducts once the latch has flipped.

| device | W / L (um) | reason |
|---|---|---|
| input inverter (01v8) | 1.0 and 0.5 / 0.5 | long, to cut its leakage when hot |
| pull-downs | 4.0 / 0.5 | at fs, 0 C, 3.6 V and 1.62 V the gate drive is weakest against the latch |
| latch PMOS | 0.42 / 1.0 | easy to overpower |
| first inverter | 2.0 and 1.0 / 0.5 | keeps the latch nodes light |
| line driver | 16 and 6 / 0.5 | 2 pF within a few ns |

## Results

benches/ls.sp drives IN from a 2 kohm source with 2 ns edges and loads OUT and OUT_B with 2 pF each. ls_delay_ns is the worst of the four edges, from VDDD/2 at IN to VDDA/2 at the output. ls_static_na is the larger of the two supply currents summed, averaged over 140 ns in each input state. The fs crossing ran from a second scratch configuration that adds a corner with process fs, 3.6 V, 0 C and vddd = 1.62.

| corner | ls_delay_ns | ls_static_na |
|---|---|---|
| tt | 3.38 | 0.020 |
| ss_cold | 4.11 | 0.0035 |
| ff_hot | 2.93 | 0.58 |
| fs, 0 C, 3.6 V, 1.62 V | 3.25 | 0.0054 |

The delay budget is 20 ns at ss_cold and at the fs crossing. For margin at the crossing the pull-down width was cut in the same run to 1.0 um (3.39 ns) and 0.5 um (6.47 ns), and the shifter still switched, so the drawn 4 um has a factor of eight in width.

## Input inverter leakage

The first cut used 0.15 um for the input inverter. At ff_hot its NMOS leaked 29 nA from VDDD while IN was high (ls_static_in_high_na = 29.98, against 0.58 with IN low). At 0.5 um length the same corner prints 0.58 nA in both states, and the delay at ss_cold moved from 3.55 to 4.11 ns.
