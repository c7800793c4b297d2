# PD-bias spread over a pixel population

The locked mismatch row runs pdbias at 20 samples, each with one draw for the loop and for three pixels, which reaches about 2 sigma of the pixels while an array of 65,536 needs about 4.5 sigma. The bench pdspread holds the loop with its filtered gate line and 16 pixels, eight at 1 pA and eight at 20 pA, each its own mismatch draw. Two operating points put every FD at 1.35 V and at 0.25 V, the top of the highest reset level and 1.0 V under the lowest, with the reset held on and the rows selected onto a column load. Each pixel's bias is the end of its swing farther from 0 V, and the bench prints the mean and sigma at each photocurrent and the larger of |mean| + 4.5 sigma. The project row pd_bias_spread holds that bound within 100 mV over 20 samples at tt, 0 and 70 C, so the loop's own offset enters through the samples' means.

The population was first added to pdbias itself. Its DC sweep of 181 points then took 76 s a run at tt under signoff's start-up, against 14 s without it, and the row runs 40 times, so the population went into its own bench of two operating points, which takes under a second a run.

At tt over 20 samples the bound is 52 to 69 mV, and the pixels' sigma 3.5 to 5 mV (`signoff sim ... pdspread --samples 20`, working tree of commit 40b0bbb, drawn pixel).
