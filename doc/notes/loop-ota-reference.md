# OTA tail current at the corners

The loop's unity-gain frequency fell to 66 Hz at ss_cold (loop_ac, ss_cold) although the constant-gm core should make the input pair's gm track 1/R. The operating points showed the cause in the bias block's OTA reference. It was a W 0.8 um, L 2 um NMOS mirrored from the W 10 um, L 2 um core unit, and its narrow-width threshold shift moved with the process corner. Its ratio to the core current was 0.081 at tt, 0.061 at ss_cold and 0.102 at ff_hot, so the OTA tail was 25.7 nA at ss_cold and 65.4 nA at ff_hot.

The reference is now W 7 um, L 20 um, wide enough that its threshold follows the core unit's and long enough for the 1:12.5 ratio. The tail is 41.6 nA at tt, 37.5 nA at ss_cold and 50.3 nA at ff_hot (ratios 0.082, 0.089 and 0.078), and loop_ac prints these unity-gain frequencies with the widened top mirror of the OTA floor note.

| corner | ugf_hz before | ugf_hz after | pm_deg after |
|---|---|---|---|
| tt | 98.6 | 100.6 | 83.0 |
| ss_cold | 66.5 | 95.7 | 84.0 |
| ff_hot | 138.4 | 107.7 | 84.3 |

## Reference stack

The crossing runs (loop_ac, `make crossings`, schematic) later showed the W 7 um, L 20 um reference still moving with the skew corners, because its threshold depends on length and the core unit is 2 um long. After the bias core's PMOS pair was widened (see the note on column load headroom) its ratio to the core current was 0.055 at sf, 0 C, 3.0 V and 0.10 at fs, 0 C, 3.6 V, and the unity-gain frequency spread from 75.6 Hz to 150 Hz against the 80 to 140 Hz budget.

The reference is now thirteen core units (W 10 um, L 2 um) in series. In weak inversion such a stack carries exactly 1/13 of a unit's current whatever the threshold, so the ratio follows the core at every corner. loop_ac over the three corners and the seven crossings (build/me/xloop3) gave:

| corner | ugf_hz | pm_deg |
|---|---|---|
| tt | 114.6 | 81.8 |
| ss_cold | 101.1 | 82.9 |
| ff_hot | 134.6 | 81.8 |
| sf, 0 C, 3.0 V | 102.8 | 83.2 |
| fs, 0 C, 3.6 V | 116.3 | 81.2 |
| sf, 70 C, 3.6 V | 115.6 | 85.5 |
| ss, 0 C, 3.0 V, low res and cap | 127.0 | 80.9 |

A stack of twelve gave 144.6 Hz at ff_hot, over the budget.
