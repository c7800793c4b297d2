Every file in this folder except this one is written by `tclsh tests/cases/noise/make_cases.tcl`: a synthetic run folder of the noise bench with known answers, a partial and a garbled one, and broken inputs of each kind the noise bench's post script reads. The binary .raw inputs are not committed, and tests/noise_test.tcl writes them all anew before it runs.
