# Readout sequencer and its co-simulation harness

The sequencer (rtl/sequencer.sv) counts 200 clocks of 100 ns per row and four rows per frame. Every output comes straight from a flip-flop, and each decodes the slot counter, so all of them lag the counter by the same single clock.

## Ports

| port | direction | meaning |
|---|---|---|
| clk | in | 10 MHz readout clock |
| rst_n | in | asynchronous reset, active low. A two-flop synchronizer releases the rest of the logic on the second clock edge after rst_n rises |
| rst[3:0] | out | pixel reset of each row, active high |
| sel_b[3:0] | out | row select, active low |
| shs, shr | out | signal and reset sample onto C_S1 and C_R1 |
| xfer | out | transfer through buf2 onto C_S2 and C_R2 |
| valid | out | strobe for the next stage |

The parameter SETTLE_CYCLES is the loop-settle count, 200,000 clocks (20 ms) in the product.

## Row slot

Row i owns clocks 0 to 199 of its slot.

| clock | event |
|---|---|
| 0 | SEL_B[i] asserted |
| 15 | XFER of the previous row's pair released |
| 20 to 30 | SHS (1 us) |
| 35 to 75 | RST[i] (4 us), which also starts row i's next integration |
| 85 to 95 | SHR (1 us) |
| 100 | SEL_B[i] released |
| 105 | XFER asserted, held to clock 15 of the next slot |
| 125 | VALID asserted if the pair is from a full integration |
| 10 of the next slot | VALID released |

Every gap between two of these events is at least 0.5 us. XFER is held for 11 us, so OUTS and OUTR are driven whenever VALID is high. VALID rises 2 us after XFER, to let buf2 settle, and falls 0.5 us before it.

## Reset, flush frame and settle count

While rst_n is low, and for two clocks after it rises, every RST is asserted, every SEL_B released, and SHS, SHR, XFER and VALID are low. The rows then run at once. The synchronizer was added when the sequencer went through the stock flow, whose constraints had otherwise to assume that rst_n is released by a register on clk. A row is armed by a reset pulse that begins once the settle count has expired, and every arm is cleared in reset. The pair read at a row's next SHS is valid only if the row was armed. The first frame after reset therefore never gives a valid pair (the flush frame), nor does any pair whose integration began while the loop was settling. With a settle count shorter than 35 clocks, the second frame is the first valid one.

## Testbench

tb/sequencer_tb.sv runs the sequencer with a settle count of 1,000 clocks and, beside it, an instance with the product count. It samples the outputs in the middle of each clock and checks the following.

- Row order, the 20 us row period, one selected row at a time, and the widths of SHS, RST and SHR (1, 4 and 1 us) and of SEL_B (10 us).
- Each gap of 0.5 us or more, XFER rising 0.5 to 2 us after SHR and after SEL_B is released, XFER falling 0.5 to 1 us before the next SHS, and no SHS or SHR while XFER is high.
- VALID only inside the XFER window, at least 1 us after XFER rises, at most one pulse per window, and exactly for the pairs from an armed row. The count of valid pairs is compared with the number derived from the slot table (10 in the first run, 4 after the restart).
- The reset state right after an asynchronous reset, before any clock edge, and at every clock while in reset.
- A restart in the middle of a row, after which the flush frame and the settle count must start again.
- The product instance giving no VALID before 200,000 clocks (it first rises at clock 200,926).

It prints `failures = N` and `reset_unknowns = N`, the latter being the number of output bits that were ever unknown from the first reset on. With `iverilog -g2012 -o build/rtl/sequencer_tb.vvp rtl/sequencer.sv tb/sequencer_tb.sv` and `vvp -n build/rtl/sequencer_tb.vvp`, the present design gives 1,040 slots checked, `failures = 0` and `reset_unknowns = 0`. Seven single edits of the RTL were each caught (a 3.9 us reset, XFER released 0.1 us before SHS, VALID without the full-integration flag or without the settle count, the arm taken before settling, a synchronous reset, and SEL_B asserted in reset).

The checks read only the sequencer's ports, so the real-number column model can be instantiated on the same nets without changing them.

## Co-simulation harness

benches/sequencer_drive.spice holds the subcircuit sequencer_drive for the benches that run the sequencer in ngspice.

| port | meaning |
|---|---|
| RST_IN0 to RST_IN3, SEL_B_IN0 to SEL_B_IN3, SHS_IN, SHR_IN, XFER_IN | 1.8 V inputs of controls |
| VALID | strobe at VDDD for the bench |
| GND | ground |

Its parameter `release` is the time at which the reset pad rises (1 us by default). The clock (2 ns edges) and the reset pad enter through 50 ohm and an adc_bridge. The sequencer runs in d_cosim with Icarus. Each output leaves through a dac_bridge with 2 ns edges and 2 kohm, about the output resistance of a small logic cell. The bench must build the vvp first:

    iverilog -g2012 -P sequencer.SETTLE_CYCLES=20 -o build/rtl/sequencer_bench.vvp rtl/sequencer.sv

The deck names it as `$ROOT/build/rtl/sequencer_bench.vvp`, and signoff substitutes the path (the run folder gets a link to the vvp).

d_cosim maps the module's ports in declaration order, and a vector's bits from the most significant down, so the output list of the instance reads q_rst3 to q_rst0 and q_sel3 to q_sel0.

benches/controls.sp runs the harness, controls and control_loads through the flush frame and into the second frame. It checks the reset state in the initial solution, that VALID stays low through the flush frame, and that row 0 of the second frame gives the first valid pair. It takes 31 s.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| controls_rst0_width_us | 4.0001 | 4.0 | 4.0002 |
| controls_row_us | 20 | 20 | 20 |
| controls_xfer_width_us | 11 | 11 | 11 |
| controls_ls_delay_ns | 2.83 | 3.47 | 2.45 |
| controls_power_uw | 8.65 | 7.12 | 10.38 |
| controls_first_valid_us | 93.555 | 93.555 | 93.555 |
| controls_flush_valid_peak_v | 0 | 0 | 0 |

The power is that of both supplies, averaged over one row with the estimated line loads. It is above the 10 uW share of the level shifters at ff_hot, where the budget does not apply, and within it at tt.
