* WHOLE-COLUMN READOUT SETUP
* Shared by the frame and power decks: the IP with its array loads, the sequencer in Icarus,
* four pixels (dark, lit, dark, lit), the replica current, and the next stage sampling on VALID.
.include $ROOT/spice/loop.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/array_loads.spice
.include $ROOT/spice/controls.spice
.include $ROOT/spice/enamel_dusk.spice
.include $ROOT/benches/sequencer_drive.spice
.include $ROOT/benches/photodiode.spice
.param release=1u ipd_low=6p ipd_high=18p

* SUPPLIES
vdda_source vdda_pad 0 {vdd}
rdda vdda_pad vdda 50
vddd_source vddd_pad 0 {vddd}
rddd vddd_pad vddd 50

* SEQUENCER
xdrive rst_in0 rst_in1 rst_in2 rst_in3 sel_in0 sel_in1 sel_in2 sel_in3 shs_in shr_in xfer_in filt_in valid 0
+ sequencer_drive release={release}

* IP
xdut pd0 pd1 pd2 pd3 pdrep vcont vrst
+ rst_in0 rst_in1 rst_in2 rst_in3 sel_in0 sel_in1 sel_in2 sel_in3 shs_in shr_in xfer_in filt_in
+ rst0 rst1 rst2 rst3 sel_b0 sel_b1 sel_b2 sel_b3 shs shs_b shr shr_b xfer xfer_b
+ fd0 fd1 fd2 fd3 outs outr vddd vdda 0 enamel_dusk

* PHOTODIODES AND REPLICA CURRENT
* Photocurrents are constant from the operating point, so each exposure is set by its integration time.
xpd0 pd0 0 photodiode
xpd1 pd1 0 photodiode
xpd2 pd2 0 photodiode
xpd3 pd3 0 photodiode
ipd1 pd1 0 {ipd_low}
ipd3 pd3 0 {ipd_high}
irep pdrep 0 5p

* SOLVER
* KLU gives the same figures as the default solver and shortens the frame run by about a fifth.
.options klu

* SOLVER GUESSES
* Without them the operating point failed at sf, 0 C, 3.0 V, and the transient op that stood in for it
* left the loop and the reset reference far from their settled levels. They only seed the solution.
.nodeset v(vrst)=1.49 v(vcont)=0.36 v(pdrep)=0
