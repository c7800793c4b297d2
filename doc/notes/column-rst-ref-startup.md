# rst_ref: start-up that let go too early

## Cause

The first version of the new reference held the output cascodes of its error amplifier (MN3C, MN4C) from VRST, and its start-up released as soon as VRST could turn on the detector MSD, whose source was on ground. On a 5 ms ramp at tt the detector let go at about 0.45 V. There the PNPs carry picoamperes, so the core gives the amplifier almost no error signal, and the cascodes, with 0.45 V on their gates, leave the amplifier no output current either. VRST stayed at 0.456 V for the rest of a 30 ms run. This came from a scratch start-up deck of the cell alone on the vrst_net load, at tt on the schematic, with the three ramps of the rst_ref_startup testbench. The 10 us and 0.5 ms ramps of the same run did start.

## Fix

- The cascode gates now sit on G, which is high whenever the followers conduct, so the amplifier can drive G as soon as it has a tail current.
- MSD and the injector MSI have their sources on A, the emitter of Q1. MSD then needs VRST about 0.6 V above A before it pulls SU down, which happens only once the PNP branches carry a current that gives the amplifier a clear sign. Until then MSI pulls X down and the PMOS mirror drives G up.
- Once released, SU sits a few millivolts above A, so MSI is off, and the three long PMOS diodes draw a few picoamperes.

The rst_ref_startup testbench now starts the reference on every ramp at tt, ss_cold and ff_hot, at 0 and 70 C, and at the seven crossings. The latest time to settle within 1 mV of the operating point is 7.8 ms (5 ms ramp, ss_cold at 70 C), and VRST overshoots to at most 2.03 V on the 10 us ramp (fs_cold_high) before the loop brings it back. The pixels sit in reset then, so the FDs follow it. The figures of each corner are in the note on the reset level.
