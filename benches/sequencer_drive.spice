* SEQUENCER IN ICARUS, DRIVING THE LEVEL-SHIFTER INPUTS
* Build build/rtl/sequencer_bench.vvp from rtl/sequencer.sv with a shortened settle count first.
.subckt sequencer_drive RST_IN0 RST_IN1 RST_IN2 RST_IN3 SEL_B_IN0 SEL_B_IN1 SEL_B_IN2 SEL_B_IN3
+ SHS_IN SHR_IN XFER_IN FILT_IN VALID GND release=1u

* CLOCK AND RESET PADS
vclk clk_src GND pulse(0 {vddd} 50n 2n 2n 48n 100n)
rclk clk_src clk_pad 50
vrst rst_src GND pwl(0 0 {release} 0 {release + 2n} {vddd})
rrst rst_src rst_pad 50

* Thresholds sit at one level, because an unknown band turns every clock edge into
* two posedges (0 to x, x to 1) inside Icarus whenever a time step lands within it.
aclk [clk_pad rst_pad] [clk rst_n] pad_in
.model pad_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* SEQUENCER
aseq [clk rst_n] [q_rst3 q_rst2 q_rst1 q_rst0 q_sel3 q_sel2 q_sel1 q_sel0 q_shs q_shr q_xfer q_valid q_filt] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_bench.vvp"]

* RESET STATE FROM THE OPERATING POINT
* d_cosim holds its outputs at zero for the operating point and Icarus reports them unknown
* until the first clock edge applies the reset, so the reset pad forces every line to its
* reset state directly (every RST asserted, every SEL_B released, the rest low, so the filter is bypassed).
* Once the reset is released, the sequencer's own registered outputs pass unchanged.
ahold0 [q_rst0 ~rst_n] rst_h0 hold_high
ahold1 [q_rst1 ~rst_n] rst_h1 hold_high
ahold2 [q_rst2 ~rst_n] rst_h2 hold_high
ahold3 [q_rst3 ~rst_n] rst_h3 hold_high
ahold4 [q_sel0 ~rst_n] sel_h0 hold_high
ahold5 [q_sel1 ~rst_n] sel_h1 hold_high
ahold6 [q_sel2 ~rst_n] sel_h2 hold_high
ahold7 [q_sel3 ~rst_n] sel_h3 hold_high
ahold8 [q_shs rst_n] shs_h hold_low
ahold9 [q_shr rst_n] shr_h hold_low
ahold10 [q_xfer rst_n] xfer_h hold_low
ahold11 [q_valid rst_n] valid_h hold_low
ahold12 [q_filt rst_n] filt_h hold_low
.model hold_high d_or rise_delay=100p fall_delay=100p
.model hold_low d_and rise_delay=100p fall_delay=100p

* OUTPUT CELLS
aout [rst_h0 rst_h1 rst_h2 rst_h3 sel_h0 sel_h1 sel_h2 sel_h3 shs_h shr_h xfer_h valid_h filt_h]
+ [rst_d0 rst_d1 rst_d2 rst_d3 sel_d0 sel_d1 sel_d2 sel_d3 shs_d shr_d xfer_d valid_d filt_d] cell_out
.model cell_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n
rout0 rst_d0 RST_IN0 2k
rout1 rst_d1 RST_IN1 2k
rout2 rst_d2 RST_IN2 2k
rout3 rst_d3 RST_IN3 2k
rout4 sel_d0 SEL_B_IN0 2k
rout5 sel_d1 SEL_B_IN1 2k
rout6 sel_d2 SEL_B_IN2 2k
rout7 sel_d3 SEL_B_IN3 2k
rout8 shs_d SHS_IN 2k
rout9 shr_d SHR_IN 2k
rout10 xfer_d XFER_IN 2k
rout11 valid_d VALID 2k
rout12 filt_d FILT_IN 2k
.ends
