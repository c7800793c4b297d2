// Self-checking testbench of the readout sequencer around the column model: row timing, every valid pair, flush frame, settle count, filter bypass and reset.

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int SETTLE      = 1000;    // shortened settle count of the checked instance
    localparam int PRODUCT     = 200000;  // settle count of the product build
    localparam int ROW_CYCLES  = 200;
    localparam int SHS_WIDTH   = 10;
    localparam int RST_WIDTH   = 40;
    localparam int SHR_WIDTH   = 10;
    localparam int SEL_WIDTH   = 100;
    localparam int MIN_GAP     = 5;       // 0.5 us
    localparam int XFER_LEAD   = 10;      // XFER falls at most 1 us before the next SHS
    localparam int XFER_LAG    = 20;      // XFER rises at most 2 us after SHR
    localparam int VALID_SETUP = 10;      // buf2 settles 1 us before VALID
    localparam int VALID_HOLD  = 3;
    localparam int SYNC_CYCLES = 2;       // reset synchronizer: outputs stay in reset this long after release
    localparam int FILT_LAG    = 2;       // FILT rises at most this long after the settle count

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] rst, sel_b;
    logic       shs, shr, xfer, valid, filt;
    logic [3:0] product_rst, product_sel_b;
    logic       product_shs, product_shr, product_xfer, product_valid, product_filt;

    sequencer #(.SETTLE_CYCLES(SETTLE)) dut (
        .clk, .rst_n, .rst, .sel_b, .shs, .shr, .xfer, .valid, .filt
    );

    // COLUMN MODEL WITH KNOWN EXPOSURES
    // Each row's pixel holds its own photocurrent, so every valid pair integrates 75.5 us of it.
    localparam real Q = 1.602177e-19;
    localparam real INTEGRATION = 75.5e-6;
    real outs, outr;
    real photocurrent [4] = '{0.0, 1e-12, 4e-12, 20e-12};

    column_model model (.rst, .sel_b, .shs, .shr, .xfer, .outs, .outr);

    initial begin
        #1;
        for (int i = 0; i < 4; i++) begin
            model.set_photocurrent(i, photocurrent[i]);
            model.settle_photodiode(i);
        end
    end

    sequencer product (
        .clk, .rst_n,
        .rst(product_rst), .sel_b(product_sel_b), .shs(product_shs), .shr(product_shr),
        .xfer(product_xfer), .valid(product_valid), .filt(product_filt)
    );

    int failures = 0;
    int cycle = 0;  // clock edges since reset release
    logic [12:0] unknown_bits = '0;
    bit checking_unknowns = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ns, cycle %0d: %s", $time, cycle, what);
    endtask

    // CLOCK, 10 MHz
    initial begin
        #50;
        forever #50 clk = ~clk;
    end

    // CYCLES SINCE RESET RELEASE
    always @(posedge clk or negedge rst_n)
        if (!rst_n) cycle <= 0;
        else        cycle <= cycle + 1;

    // UNKNOWN OUTPUTS AFTER RESET
    wire [12:0] outputs = {rst, sel_b, shs, shr, xfer, valid, filt};
    task automatic note_unknowns();
        for (int b = 0; b < 13; b++)
            if ($isunknown(outputs[b]))
                unknown_bits[b] = 1'b1;
    endtask

    always @(negedge clk)
        if (checking_unknowns)
            note_unknowns();

    // RESET STATE
    task automatic check_reset_state(input string when);
        if (rst !== 4'b1111) fail({"RST not all asserted ", when});
        if (sel_b !== 4'b1111) fail({"SEL_B not all released ", when});
        if ({shs, shr, xfer, valid} !== 4'b0000) fail({"SHS, SHR, XFER or VALID high ", when});
        if (filt !== 1'b0) fail({"FILT high, so the filter is not bypassed, ", when});
    endtask

    always @(negedge clk)
        if (checking_unknowns && (!rst_n || cycle <= SYNC_CYCLES))
            check_reset_state(rst_n ? "before the synchronizer releases" : "in reset");

    // SLOT CHECKER, SAMPLED MID-CYCLE
    logic [3:0] rst_q, sel_b_q, selected;
    logic       shs_q, shr_q, xfer_q, valid_q;
    int         row, slots, sel_fall, sel_rise, shs_rise, shs_fall, rst_rise, rst_fall;
    int         shr_rise, shr_fall, xfer_rise, xfer_fall, valid_rise, valid_fall;
    int         shs_count, rst_count, shr_count, last_reset [4];
    bit         window_expected, window_valid, slot_open, pair_expected;
    int         windows, valid_windows, expected_valid_windows, early_valid;

    // PAIR CHECKS
    // A dark pair reads within 10 mV and a lit one between 25 and 100 uV per electron of its
    // exposure, as the column must read them. The same row's pairs in two valid frames agree
    // within 1 mV, since the exposures do not change.
    int  pairs_checked;
    real last_pair [4];
    bit  has_pair [4];

    task automatic check_pair();
        real pair, electrons;
        pair = outr - outs;
        electrons = photocurrent[row] * INTEGRATION / Q;
        if (electrons == 0.0) begin
            if (pair > 10e-3 || pair < -10e-3) fail($sformatf("dark row %0d read %0.2f mV", row, 1e3 * pair));
        end else if (pair / electrons < 25e-6 || pair / electrons > 100e-6) begin
            fail($sformatf("row %0d read %0.1f uV/e- of %0.0f e-", row, 1e6 * pair / electrons, electrons));
        end
        if (has_pair[row] && (pair - last_pair[row] > 1e-3 || last_pair[row] - pair > 1e-3))
            fail($sformatf("row %0d moved %0.2f mV between frames", row, 1e3 * (pair - last_pair[row])));
        last_pair[row] = pair;
        has_pair[row] = 1;
        pairs_checked++;
    endtask

    task automatic clear_tracking();
        row = -1;
        sel_fall = -1; sel_rise = -1; shs_rise = -1; shs_fall = -1; rst_rise = -1; rst_fall = -1;
        shr_rise = -1; shr_fall = -1; xfer_rise = -1; xfer_fall = -1; valid_rise = -1; valid_fall = -1;
        shs_count = 0; rst_count = 0; shr_count = 0; slot_open = 0; pair_expected = 0;
        window_expected = 0; window_valid = 0;
        for (int i = 0; i < 4; i++) begin
            last_reset[i] = -1;
            has_pair[i] = 0;
        end
        rst_q = 4'b1111; sel_b_q = 4'b1111; shs_q = 0; shr_q = 0; xfer_q = 0; valid_q = 0;
    endtask

    initial clear_tracking();

    always @(negedge clk) begin
        if (!rst_n) begin
            clear_tracking();
        end else if (checking_unknowns && cycle > SYNC_CYCLES) begin

            // row select
            for (int i = 0; i < 4; i++) begin
                if (sel_b_q[i] && !sel_b[i]) begin
                    if (row >= 0 && i != (row + 1) % 4) fail($sformatf("row %0d selected after row %0d", i, row));
                    if (row < 0 && i != 0) fail($sformatf("first row after reset is %0d", i));
                    if (sel_fall >= 0 && cycle - sel_fall != ROW_CYCLES) fail($sformatf("row period %0d", cycle - sel_fall));
                    row = i; sel_fall = cycle; slot_open = 1; slots++;
                    shs_count = 0; rst_count = 0; shr_count = 0;
                end
                if (!sel_b_q[i] && sel_b[i]) begin
                    if (i != row) fail("wrong row released");
                    if (cycle - sel_fall != SEL_WIDTH) fail($sformatf("SEL_B low for %0d", cycle - sel_fall));
                    if (shr_fall < 0 || cycle - shr_fall < MIN_GAP) fail("SEL_B released too soon after SHR");
                    if (shs_count != 1 || rst_count != 1 || shr_count != 1)
                        fail($sformatf("slot had %0d SHS, %0d RST, %0d SHR", shs_count, rst_count, shr_count));
                    sel_rise = cycle; slot_open = 0;
                end
            end
            selected = ~sel_b;  // Icarus widens ~sel_b inside $countones, so count a 4-bit copy
            if ($countones(selected) > 1) fail("two rows selected");

            // signal sample
            if (!shs_q && shs) begin
                if (!slot_open || sel_b[row]) fail("SHS outside a selected row");
                if (cycle - sel_fall < MIN_GAP) fail("SHS too soon after SEL_B");
                if (xfer) fail("SHS while XFER high");
                if (xfer_fall >= 0 && xfer_rise >= 0 && xfer_rise < xfer_fall &&
                    (cycle - xfer_fall < MIN_GAP || cycle - xfer_fall > XFER_LEAD))
                    fail($sformatf("XFER fell %0d cycles before SHS", cycle - xfer_fall));
                pair_expected = (last_reset[row] >= SETTLE);
                shs_rise = cycle; shs_count++;
            end
            if (shs_q && !shs) begin
                if (cycle - shs_rise != SHS_WIDTH) fail($sformatf("SHS width %0d", cycle - shs_rise));
                shs_fall = cycle;
            end

            // pixel reset
            for (int i = 0; i < 4; i++) begin
                if (!rst_q[i] && rst[i]) begin
                    if (i != row || !slot_open) fail($sformatf("RST%0d outside its row", i));
                    if (shs_fall < shs_rise || cycle - shs_fall < MIN_GAP) fail("RST too soon after SHS");
                    rst_rise = cycle; rst_count++; last_reset[i] = cycle;
                end
                if (rst_q[i] && !rst[i] && rst_rise >= 0) begin
                    if (cycle - rst_rise != RST_WIDTH) fail($sformatf("RST width %0d", cycle - rst_rise));
                    rst_fall = cycle;
                end
            end
            if ($countones(rst) > 1) fail("two rows in reset");

            // reset sample
            if (!shr_q && shr) begin
                if (!slot_open || sel_b[row]) fail("SHR outside a selected row");
                if (rst_fall < rst_rise || cycle - rst_fall < MIN_GAP) fail("SHR too soon after RST");
                if (xfer) fail("SHR while XFER high");
                shr_rise = cycle; shr_count++;
            end
            if (shr_q && !shr) begin
                if (cycle - shr_rise != SHR_WIDTH) fail($sformatf("SHR width %0d", cycle - shr_rise));
                shr_fall = cycle;
            end

            // transfer window
            if (!xfer_q && xfer) begin
                if (sel_b !== 4'b1111) fail("XFER while a row is selected");
                if (cycle - sel_rise < MIN_GAP) fail("XFER too soon after SEL_B release");
                if (cycle - shr_fall < MIN_GAP || cycle - shr_fall > XFER_LAG)
                    fail($sformatf("XFER rose %0d cycles after SHR", cycle - shr_fall));
                xfer_rise = cycle; window_expected = pair_expected; window_valid = 0;
            end
            if (xfer_q && !xfer) begin
                xfer_fall = cycle; windows++;
                if (window_valid && xfer_fall - valid_fall < VALID_HOLD) fail("VALID held too close to XFER falling");
                if (window_valid != window_expected)
                    fail($sformatf("VALID %0s for a pair %0s a full settled integration",
                                   window_valid ? "high" : "low", window_expected ? "from" : "not from"));
                if (window_expected) expected_valid_windows++;
                if (window_valid) valid_windows++;
            end

            // valid strobe
            if (valid && !xfer) fail("VALID outside the XFER window");
            if (!valid_q && valid) begin
                check_pair();
                if (window_valid) fail("two VALID pulses in one window");
                if (cycle - xfer_rise < VALID_SETUP) fail("VALID too soon after XFER");
                if (cycle < SETTLE) early_valid++;
                valid_rise = cycle; window_valid = 1;
            end
            if (valid_q && !valid) valid_fall = cycle;

            rst_q = rst; sel_b_q = sel_b; shs_q = shs; shr_q = shr; xfer_q = xfer; valid_q = valid;
        end
    end

    // FILTER BYPASS
    // FILT stays low through reset and the settle count, rises once right after it, and stays high.
    int filt_rise = -1;
    int filt_rises = 0;
    logic filt_q = 1'b0;
    always @(negedge clk) begin
        if (!rst_n) begin
            filt_rise = -1;
            filt_q = 1'b0;
        end else if (checking_unknowns) begin
            if (!filt_q && filt === 1'b1) begin
                if (cycle < SETTLE || cycle > SETTLE + SYNC_CYCLES + FILT_LAG)
                    fail($sformatf("FILT rose at cycle %0d, the settle count ends at %0d", cycle, SETTLE));
                filt_rise = cycle;
                filt_rises++;
            end
            if (filt_q && filt !== 1'b1) fail("FILT fell while running");
            filt_q = filt;
        end
    end

    // PRODUCT SETTLE COUNT
    int product_first_valid = -1;
    int product_filt_rise = -1;
    always @(negedge clk) begin
        if (rst_n && product_valid === 1'b1 && product_first_valid < 0)
            product_first_valid = cycle;
        if (rst_n && product_filt === 1'b1 && product_filt_rise < 0)
            product_filt_rise = cycle;
    end

    // ASYNCHRONOUS RESET BETWEEN EDGES
    task automatic assert_reset();
        #13 rst_n = 1'b0;
        #1 check_reset_state("right after an asynchronous reset");
        checking_unknowns = 1;
        note_unknowns();
    endtask

    task automatic run_cycles(input int count);
        repeat (count) @(posedge clk);
        #7;
    endtask

    // SEQUENCE
    int expected_windows;
    initial begin

        // first start: flush frame, settle count, four frames of pairs
        #5;
        assert_reset();
        run_cycles(3);
        rst_n = 1'b1;
        run_cycles(5 * 4 * ROW_CYCLES);
        expected_windows = 5 * 4 - 1;
        if (windows != expected_windows) fail($sformatf("%0d XFER windows, %0d expected", windows, expected_windows));
        if (expected_valid_windows != 10) fail($sformatf("%0d valid pairs expected by the checker, 10 planned", expected_valid_windows));
        if (early_valid != 0) fail("VALID before the settle count expired");

        // restart mid-row: the flush frame and the settle count must start again
        run_cycles(37);
        assert_reset();
        run_cycles(4);
        rst_n = 1'b1;
        windows = 0; valid_windows = 0; expected_valid_windows = 0;
        run_cycles(3 * 4 * ROW_CYCLES + 2 * ROW_CYCLES);
        if (expected_valid_windows != 4) fail($sformatf("%0d valid pairs after restart, 4 planned", expected_valid_windows));
        if (valid_windows != expected_valid_windows) fail("VALID count after restart");

        // product settle count: no VALID before 20 ms
        assert_reset();
        run_cycles(2);
        rst_n = 1'b1;
        product_first_valid = -1;
        product_filt_rise = -1;
        run_cycles(PRODUCT + 4 * ROW_CYCLES + ROW_CYCLES);
        if (product_first_valid < PRODUCT || product_first_valid > PRODUCT + 4 * ROW_CYCLES + ROW_CYCLES)
            fail($sformatf("product VALID first at cycle %0d", product_first_valid));
        if (product_filt_rise < PRODUCT || product_filt_rise > PRODUCT + SYNC_CYCLES + FILT_LAG)
            fail($sformatf("product FILT rose at cycle %0d", product_filt_rise));
        if (filt_rises != 3) fail($sformatf("FILT rose %0d times in three starts", filt_rises));
        if (slots < 1000) fail($sformatf("only %0d row slots checked", slots));

        if (pairs_checked < 14) fail($sformatf("only %0d valid pairs checked", pairs_checked));
        $display("slots_checked = %0d", slots);
        $display("pairs_checked = %0d", pairs_checked);
        $display("product_first_valid_cycle = %0d", product_first_valid);
        $display("product_filt_rise_cycle = %0d", product_filt_rise);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", $countones(unknown_bits));
        // +strict makes a failure end the simulator with an error, for make test
        if ((failures != 0 || unknown_bits != '0) && $test$plusargs("strict")) $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule
