# OTA tail current at the corners

The loop's unity-gain frequency fell to 66 Hz at ss_cold (loop_ac, ss_cold) although the constant-gm core should make the input pair's gm track 1/R. The operating points showed the cause in the bias block's OTA reference. It was a W 0.8 um, L 2 um NMOS mirrored from the W 10 um, L 2 um core unit, and its narrow-width threshold shift moved with the process corner. Its ratio to the core current was 0.081 at tt, 0.061 at ss_cold and 0.102 at ff_hot, so the OTA tail was 25.7 nA at ss_cold and 65.4 nA at ff_hot.

The reference is now W 7 um, L 20 um, wide enough that its threshold follows the core unit's and long enough for the 1:12.5 ratio. The tail is 41.6 nA at tt, 37.5 nA at ss_cold and 50.3 nA at ff_hot (ratios 0.082, 0.089 and 0.078), and loop_ac prints these unity-gain frequencies with the widened top mirror of the OTA floor note.

| corner | ugf_hz before | ugf_hz after | pm_deg after |
|---|---|---|---|
| tt | 98.6 | 100.6 | 83.0 |
| ss_cold | 66.5 | 95.7 | 84.0 |
| ff_hot | 138.4 | 107.7 | 84.3 |
