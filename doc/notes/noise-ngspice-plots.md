# ngspice noise runs in the control block

The noise bench reads per-device spectra from ngspice 45, and several of its behaviours are not obvious.

A `save` list in force stops `.noise` with "no data saved for Noise analysis; analysis not run". The bench ends its list with `delete all` before the first noise run.

Per-device spectra appear only when the points-per-summary argument is given (`noise v(out) vsrc dec 20 1 10meg 1`). They sit in the spectrum plot as `onoise.m.<instance path>.msky130_fd_pr__nfet_g5v0d10v5` in V/√Hz, with sub-terms such as `.id` and `.1overf`, and resistors as `onoise_r.<instance>` or `onoise_<name>` at top level. The integrated plot holds `onoise_total.m.<instance path>...` in V rms. Names are separated by dots, so they are used as written, with no underscore form.

Each noise run makes a spectrum plot and then an integrated plot, and `setplot previous` returns to the spectrum. A one-point sweep makes only the spectrum plot, so `setplot previous` lands on an older plot and the spectrum vectors go missing. The bench sweeps two points where it needs one.

The input source of a noise run must have an AC value, or the run is aborted with "Noise input source ... has no AC value". The bench names the FD source, which keeps its AC magnitude of 1, in every run.

Vectors made with `let` belong to the current plot and vanish from view when the plot changes. The bench passes numbers between plots as variables (`set name = $&vector`).

The sign-off tool runs ngspice in its hsa compatibility mode. The same generated deck run by hand in plain ngspice at ff and 70 °C settled PDREP at 38 mV and the bench stopped on its settling check, while under the tool the same deck passes that check. Hand runs of these decks need `set ngbehavior=hsa` in a `.spiceinit`.

Once the array's VRST load was in the noise bench, the operating point of its switch-open state at tt and 0 °C failed the direct Newton attempt, then dynamic gmin, true gmin and source stepping. The transient operating point that ngspice falls back on reported success with the bias block off, and COL came out 0.14 V away. With `option noopiter`, which skips the direct attempt and steps gmin from the start, the same state converges, and so do all the other runs with figures unchanged to 1e-4. The bench sets it for every operating point and keeps the check on COL.

With a start that is not a power of ten, `ac dec` and `noise dec` with the same arguments give the same number of points but not the same frequencies near the stop (10 MHz against 9.93 MHz from 30 Hz at 50 points a decade). The bench starts its grid at 0.1 Hz and stops if the AC and noise grids differ at any point.

A variable's name runs on through characters such as `-`, so `$points-1` reads a variable named `points-1`. Spaces around the operator avoid it (`$points - 1`), and `{$name}` keeps a variable apart from the dots of a vector name.
