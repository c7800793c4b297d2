# Model: the FD capacitance that the chain integrates on

## Cause

The first FD block run of the model bench discharged the drawn pixel's FD with a 100 pA bench current, its common gate held off and its row released. It gave C_FD = 3.17 to 3.20 fF over the swing, and the model's conversion gain came out 2.8% below the transistor chain's (48.6 against 50.0 uV/e- at tt, model bench at tt on the extracted pixel, col_load and dds). The chain's own figure, from the cg testbench, is 3.045 fF.

Tracing v(FD) in the cg testbench showed why the released FD is a poor place to measure. While its row is released, the follower's source node relaxes by about 0.4 V over 70 us and pulls the FD down through its gate coupling, by about 30 mV. That step comes back when the row is selected again. So the FD's voltage while released is not proportional to its charge. A test of the dark pixel (common gate off, no current) over the slot's timing confirmed it: the FD fell 31 mV while released and was back within 0.55 mV after being selected again. With the common gate on at 4 pA and the row held selected, the FD's fall gave 3.04 to 3.05 fF in the same range. We did not isolate how much of the remaining difference to the 100 pA ramp with the common gate off comes from the gate's state and how much from the rate.

## Fix

The FD block run (benches/model_fd.sp) now integrates the pixel's own 4 pA through its common gate, with the row selected, down 1.15 V from the reset level. It uses a second, dark pixel for the reset level, the select step and the dark signal that a select cycle leaves behind. That signal is -0.31 mV after 70 us and -0.78 mV after 390 us at tt. The capacitance is fitted over the 1.0 V swing below the reset level, because below about 0.3 V the FD's fall slows. At ff_hot the apparent capacitance rises from 3.13 fF between 0.39 V and 0.29 V to 3.53 fF between 0.29 V and 0.19 V. We did not trace which device causes it. A fit down to 1.15 V had bent the whole curve and put the model's INL at 0.87% at ff_hot against the transistors' 0.41%. In the model, the FD voltage is the one that a selected row reads, and only the common gate's drain sees the select step. With this run, the model's conversion gain is within 0.2% of the chain's at tt and ss_cold and within 1.0% at ff_hot (model bench at the three corners, with the code of commit 65016aa).

## Other failures met while building the model

- A DC sweep of the readout chain (FD source from 1.45 V down to 0.15 V, the loop and rst_ref in the deck) jumped to a false state with COL at VDDA between 0.975 V and 0.925 V, and came back offset. The readout block run uses ten read slots in a transient instead, after one slot that only settles the sampling capacitors. That first slot's output sample was about 10 mV off the others.
- A measure named like a node (`meas ... outs`) shadows the node's vector, so every later `v(OUTS)` read the first result. The measures now have their own names, and each is reset to -99 before it runs, so a failed measure is seen.
- After an over-exposed frame, explicit Euler steps of the photodiode pushed V_PD up to VRST during the next reset, and the pixel read nothing for many frames. The model now takes one backward-Euler step of both nodes on the currents' slopes, and holds the FD at VRST before it evaluates the common gate in reset.
- Icarus 13 compiles a `case` on a string into a vector compare of the wrong width and stops the simulation, so the parameter reader matches names in a loop instead.
- The first model's lag after a step from 4 to 20 pA was 15% short of the transistor records, and after an over-exposed frame 2.6 times too high. The kit's common gate moves charge onto its drain as its source moves (a transcapacitance of -1.2 to -2.1 fF over 1 to 20 pA at tt, measured on each FD's own ammeter at 10 kHz), and an FD pulled below ground is clamped by the reset device from VRST (2.1 pA at 0 V, n of 1.66 at tt). Both are now block-run parameters of the model (doc/model.md).
