# OTA output floor and gain

The OTA is a single-stage folded cascode with PMOS inputs. Its folding sinks carry five times the
reference, ten times an input device, and each NMOS cascode has its gate driven by a small boost
amplifier that holds its folding node near 5 kT/q. The PMOS cascode mirror is L 4 um. While the
slew boost is on, two switches tie both cascode gates to the old narrow-diode bias (NC), which keeps
the boost amplifiers out of the state in which ngspice stalls (see below).

With this OTA the open-loop gain at the loop's own VCONT is 65 to 89 dB at every corner and
crossing, loop_ac's DC loop gain is 61 to 80 dB and PDREP settles within 0.04 mV of 0 V. The output
floor is not met: measured as the lowest output from which the gain stays within 6 dB of its peak it
is 0.32 to 0.33 V at 70 C, against the 0.15 V of the architecture plan (section Blocks, ota row).
The lowest output that still has 60 dB of gain is 0.20 V at 70 C.

## Measuring gain and floor

The ota_dc bench holds the OTA's output at a set of levels with a bench-side servo (a clamped ideal
amplifier through a pole near 1e-10 Hz, from OUT back to INN) and takes the gain as v(out)/v(inn)
at 1 uHz. The OTA has its own bias block and the gate line as its load, and a copy of the loop at
the same corner gives VCONT. One run takes 12 s on an idle machine and 19 s under load.

| figure | meaning |
|---|---|
| ota_gain_db | open-loop DC gain with the output at the loop's VCONT |
| ota_peak_gain_db | highest gain over the output levels |
| ota_floor_v | lowest output from which the gain stays within 6 dB of its peak |
| ota_floor_margin_mv | VCONT less ota_floor_v |
| ota_floor_60db_v, ota_floor_60db_margin_mv | the same for a gain of 60 dB |
| pdrep_mv | settled PDREP of the loop copy |
| ota_levels_not_held | output levels the servo could not reach (the lowest one or two) |

The levels run in 20 mV steps from 0.04 V to 0.6 V and in 50 mV steps up to 0.9 V under VDDA.
The floor that pdbias prints (the folding node plus 3 kT/q) is a proxy and does not measure gain.

Note that every deck must run in the HSPICE-compatible mode that sign-off sets (ngbehavior=hsa).
Run without it, the kit's length terms of the impact-ionization parameters come out differently and
the same OTA read 71 dB at ss_cold and 0.5 V instead of 44 dB.

## Why the gain fell

We found two mechanisms behind the gain of the first OTA.

- At 70 C the output sits 7 to 10 kT/q above ground (VCONT 0.21 to 0.29 V), so the sink and the NMOS
  cascode both run near the exponential part of their drain characteristic. The NMOS side's output
  resistance is then about UT/(n I_sink) exp(VOUT/UT), whatever the split between the two devices,
  and the gain falls by about 6 dB for every 20 mV of lower output. A wide-swing cascode bias alone
  cannot help. A boost amplifier of gain A multiplies that resistance by A.
- At ss the gain stayed near 40 dB from 0.3 V to 1 V of output. The PMOS cascodes were L 2 um, and
  in that length the kit's impact-ionization parameters (beta0 70 V less 128 V um/L) leave beta0
  near 6 V. At 1.3 V across the cascode its substrate current was about 1% of its drain current
  (1.05 nA of 97 nA, ss_cold), and the derivative of that current cut the PMOS side's output
  resistance about 15 times. At L 4 um beta0 is about 37 V and the effect is gone.

## Attempts

| # | change | why | kept |
|---|---|---|---|
| 1 | folding sinks halved to 2.5x the reference, one slew-boost tail | gain at low output (loop_gain_dc_db 57.8, 40.0 and 35.0 at tt, ss_cold, ff_hot) | then, and undone in 4 |
| 2 | cascode bias diode L 4 um and L 16 um | folding-node level | no, the loop gain moved by -4 to +3 dB |
| 3 | PMOS cascode mirror L 2 um to L 8 um | impact ionization in the L 2 um cascodes at ss | yes, as L 4 um W 16 um in 5 |
| 4 | folding sinks 5x the reference (10x an input device); boost amplifiers on both NMOS cascodes with 0.2 pF compensation each; PMOS cascodes in their own wells | gain at low output; folding ratio of the plan | no: startup did not finish at tt and ss_cold |
| 5 | as 4, with the PMOS cascodes back on VDDA and wider (W 16 um, L 4 um, top mirror W 32 um), 55 fF compensation, boost units repeated, and switches that tie the cascode gates to NC while the slew boost is on | startup simulation stalls and the PMOS stack's headroom at sf, 0 C, 3.0 V | yes |

All figures below come from the schematic, with the extracted pixel. Runs are `signoff sim` with a
scratch configuration that points the ota cell at the attempt's netlist, in the folders named.
Attempt 3 was run by rerunning the same decks with ngspice and the OTA netlist swapped in.

| figure | corner | before | attempt 3 | attempt 4 | attempt 5 |
|---|---|---|---|---|---|
| ota_gain_db | tt, 0 C / 70 C | 66.9 / 42.9 | 67.4 / 43.0 | | 88.8 / 79.9 |
| ota_gain_db | ss_cold, 0 C / 70 C | 43.6 / 37.4 | 70.0 / 48.5 | 88.4 / | 88.4 / 82.9 |
| ota_gain_db | ff_hot, 0 C / 70 C | 64.2 / 36.1 | 64.5 / 36.1 | / 74.7 | 88.9 / 74.5 |
| ota_gain_db | sf_hot_high / ff_hot_low | 27.6 / 37.3 | 27.6 / 37.3 | | 65.1 / 74.9 |
| ota_floor_v | worst at 70 C | 1.39 (ss_cold) | 0.81 (ff_hot) | | 0.334 (ff_hot) |
| ota_floor_margin_mv | sf_hot_high | -497 | -581 | | -112 |
| ota_floor_60db_v | worst at 70 C | 1.18 (ss_cold) | 0.40 (ff_hot) | | 0.200 (ff_hot) |
| loop_gain_dc_db | tt / ss_cold / ff_hot | 57.5 / 40.2 / 32.5 | / 66.4 / 32.5 | 78.9 / 78.4 / 70.5 | 79.0 / 78.4 / 70.4 |
| loop_gain_dc_db | sf_hot_high / ff_hot_low | 23.8 / 33.7 | 23.8 / 33.7 | | 61.0 / 70.5 |
| pm_deg | worst of corners and crossings | 81.7 | 81.1 | 81.4 | 81.0 (ss_cold_res_low) |
| ugf_hz | range over corners and crossings | 92.2 to 120.4 | 92.4 to 120.4 | 94.1 to 122.9 | 94.1 to 122.9 |
| pd_bias_mv | worst of the corners at 0 and 70 C | 49.7 (ss_cold, 70 C) | 47.1 | 46.8 | 46.8 (ss_cold, 70 C) |
| pdrep_mv at 70 C | tt / ss_cold / ff_hot | 0.45 / 2.86 / 0.83 | 0.43 / 0.21 / 0.80 | 0.021 / 0.006 / 0.035 | 0.019 / 0.004 / 0.035 |
| settle_ms | worst of corners and crossings | 14.85 (fs_cold_low) | 14.84 (fs_cold_low) | not finished | 14.57 (fs_cold_low) |
| bias_start_ms | worst of corners and crossings | 0.84 (ff_hot_low) | 0.75 (ff_hot_low) | not finished | 0.77 (ff_hot_low) |
| read_noise_e | worst of corners at 0 and 70 C | 13.5 (ss_cold, 70 C) | | | 13.8 (ss_cold, 70 C) |

Attempt 4's corners ran at their own temperatures only (tt at 27 C, ss_cold at 0 C, ff_hot at
70 C), and its startup finished at ff_hot alone (settle_ms 9.05). Attempt 3 brought PDREP at ss_cold
and 70 C within 2 mV on its own, but left the gain at 70 C unchanged.

Runs: before, build/h4/odc_base and odcx_base (ota_dc), build/h4/base3, lac_base, lacx_base and
sux_base (loop_ac, pdbias, startup), build/h4/noise_base (noise, tt and ss_cold only). Attempt 3,
build/h4/dev/a3rd. Attempt 4, build/h4/a3. Attempt 5, build/h4/f1, f1t and f1x (ota_dc, loop_ac,
pdbias and startup at the three corners, at 0 and 70 C and at the seven crossings), build/h4/a5n
(noise at the three corners, 0 and 70 C) and build/h4/f1m (pdbias, tt, 20 mismatch samples).
pdbias was not run at the crossings before the change, nor noise at ff_hot.

With attempt 5, pdbias at the crossings gives pd_bias_mv 48.9 at worst (sf at 70 C, both supplies).
The mismatch run at tt gives pd_bias_mv from 43.4 to 68.1 mV (sample 11, 0 C) against the
specification's 100 mV, and PDREP up to 18.2 mV. That spread is about twice the first OTA's, because
a sink's threshold mismatch now reads ten times larger at the input (the ratio of sink to input
current), and the boost amplifiers add about 0.3 times their own offset. The power bench at tt reads
48.3 uW (46.8 uW with the first OTA, build/h4/f1p and basep). The planted OTA reference fault is
still caught: pd_bias_mv 163.4 mV at ss_cold and 0 C (build/h4/fault_run).

The best figures reached are those of attempt 5. The gain row of the plan (60 dB at the loop's
VCONT) is met at every corner and crossing, with 65.1 dB at sf, 70 C, 3.6 V. PDREP within 2 mV is
met, and so is the folding ratio. The floor of 0.15 V at 70 C is missed by either measure.

## Why the floor stays out of reach

With the boost, the NMOS side's output resistance is still A UT/(n I_sink) exp(VOUT/UT), now with A
near 45 dB. The peak gain (89 to 90.5 dB) is set by the PMOS side. The gain comes within 6 dB of
that peak only where the NMOS side's resistance reaches the PMOS side's, about 11 kT/q above ground
at 70 C. Bringing that point down to 0.15 V (5 kT/q) needs about 350 times more boost gain, a second
boost stage per side, which the single-stage plan does not have room for. The ten-fold folding ratio
costs 6 dB against the first OTA's sinks on the same argument.

## Simulation hazards of the boost

- In start-up the output sits below the folding-node target for several milliseconds. The boost
  amplifiers then drive the cascode gates to their rail and the cascodes into deep triode, and in
  that state ngspice's transient cut its steps to tens or hundreds of nanoseconds: the startup bench did not
  finish in 6 minutes at tt and ss_cold (attempt 4). The switches to NC, driven by the inverted slew
  boost control, remove that state, since the boost is on whenever the output is far from VCONT.
- Compensation of 0.1 pF or more on each cascode gate brought the stall back at ss_cold even with the
  switches. 55 fF gives each boost loop 64 to 78 deg at 0.3 to 0.6 MHz (we broke each loop at its cascode
  gate with an inductor and a capacitor in the ota_dc decks, at sf_hot_high, ff_hot at 70 C,
  ss_cold, fs_cold_high, tt at 70 C and ff_hot_low, build/h4/dev/aw5brk and aw5brkl). The startup bench ran without a stall on all three ramps at the three
  corners and the seven crossings.
- The noise bench re-solves its operating point after it opens the sampling switches. That solve
  failed at tt and 0 C with the first netlist order of this OTA, and it fails in the same way with
  the first OTA when its device lines are shuffled, so it is a property of that bench. The boost
  devices are now netlisted first, and the noise bench passes at the three corners and both
  temperatures.
