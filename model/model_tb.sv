// Testbench of the column model: conversion-gain exposures, the 64-point linearity sweep, the photon-transfer record and lag steps.

`timescale 1ns / 1ps

module model_tb;

    localparam real Q = 1.602177e-19;

    logic [3:0] rst = 4'b1111;
    logic [3:0] sel_b = 4'b1111;
    logic       shs = 1'b0;
    logic       shr = 1'b0;
    logic       xfer = 1'b0;
    real        outs, outr;

    column_model #(.SEED(7)) model (.rst, .sel_b, .shs, .shr, .xfer, .outs, .outr);

    task automatic photocurrent(input int pixel, input real current);
        model.set_photocurrent(pixel, current);
    endtask

    // READ SLOT
    // The sequencer's row slot in clocks of 100 ns: SEL_B 0-100, SHS 20-30, RST 35-75, SHR 85-95,
    // XFER 105-200. The pair is read once XFER has opened.
    real pair, fd_signal, fd_reset, fd_swing;

    task automatic read_slot(input int pixel, input real next_current = -1.0);
        sel_b[pixel] = 1'b0;
        #2000 shs = 1'b1;
        #1000 shs = 1'b0;
        fd_signal = model.v_fd[pixel];
        #500  rst[pixel] = 1'b1;
        #4000 rst[pixel] = 1'b0;
        if (next_current >= 0.0) photocurrent(pixel, next_current);
        #1000 shr = 1'b1;
        #1000 shr = 1'b0;
        fd_reset = model.v_fd[pixel];
        fd_swing = fd_reset - fd_signal;
        #500  sel_b[pixel] = 1'b1;
        #500  xfer = 1'b1;
        #9500 xfer = 1'b0;
        #1;
        pair = outr - outs;
    endtask

    // Integration runs from a slot's RST fall at 7.5 us to the next slot's SHS fall at 3 us.
    task automatic wait_integration(input real integration_us);
        #((integration_us - 20.0 + 4.5) * 1000.0);
    endtask

    // One exposure of pixel 0: a flush read, the integration, and the read that takes its pair.
    task automatic expose(input real photocurrent_a, input real integration_us, input string tag);
        read_slot(0);
        wait_integration(integration_us);
        read_slot(0);
        $display("%s_record %0.6g %0.9g %0.9g", tag, photocurrent_a * integration_us * 1e-6 / Q, pair, fd_swing);
    endtask

    task automatic settle(input int pixel);
        model.settle_photodiode(pixel);
    endtask

    real integration_list [2] = '{80.0, 400.0};
    // Lag cases: dark to 4 pA, 4 pA to dark, 4 to 20 pA, 20 to 4 pA, and one over-exposed frame at 4 pA.
    real lag_from [5]  = '{0.0, 4e-12, 4e-12, 20e-12, 4e-12};
    real lag_to [5]    = '{4e-12, 0.0, 20e-12, 4e-12, 100e-12};
    bit  lag_pulse [5] = '{0, 0, 0, 0, 1};
    int  lag_preroll [5] = '{12, 12, 12, 12, 12};

    string mode;
    real   current, integration, electrons;
    int    repeats, levels;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "cg";
        #100;
        rst = 4'b0000;
        #1000;

        // CONVERSION GAIN: 4 pA for 80 us and 400 us, as the transistor chain is read
        if (mode == "cg") begin
            current = 4e-12;
            foreach (integration_list[k]) begin
                photocurrent(0, current);
                settle(0);
                expose(current, integration_list[k], "cg");
            end
        end

        // LINEARITY: 64 exposures at 18.5 pA from 15.5 us to 155.5 us
        if (mode == "linearity") begin
            current = 18.5e-12;
            photocurrent(0, current);
            settle(0);
            for (int k = 0; k < 64; k++) begin
                integration = 15.5 + $floor(1400.0 * k / 63.0 + 0.5) / 10.0;  // on the model's 100 ns steps
                expose(current, integration, "linearity");
            end
        end

        // PHOTON TRANSFER: eight exposures at 20 pA, shot noise seeded
        if (mode == "ptc") begin
            current = 20e-12;
            if (!$value$plusargs("reads=%d", repeats)) repeats = 64;
            levels = 8;
            photocurrent(0, current);
            settle(0);
            for (int level = 0; level < levels; level++) begin
                integration = 16.0 + 96.0 * level / (levels - 1.0);
                electrons = current * integration * 1e-6 / Q;
                read_slot(0);
                for (int r = 0; r < repeats; r++) begin
                    wait_integration(integration);
                    read_slot(0);
                    $display("ptc_record %0.6g %0.9g %0.9g", electrons, pair, fd_swing);
                end
            end
        end

        // LAG: 80 us frames, twelve before and forty after each photocurrent step
        // The step comes at the RST fall that starts frame 0, and a pulse lasts that frame alone.
        if (mode == "lag") begin
            foreach (lag_from[c]) begin
                photocurrent(0, lag_from[c]);
                settle(0);
                read_slot(0);
                for (int frame = -lag_preroll[c]; frame < 40; frame++) begin
                    wait_integration(75.5);
                    if (frame == -1)
                        read_slot(0, lag_to[c]);
                    else if (frame == 0 && lag_pulse[c])
                        read_slot(0, lag_from[c]);
                    else
                        read_slot(0);
                    current = (frame < 0 || (lag_pulse[c] && frame > 0)) ? lag_from[c] : lag_to[c];
                    // A pulse case counts its frames from the first one after the bright frame.
                    $display("lag_record %0d %0d %0.6g %0.9g %0.9g", c, lag_pulse[c] ? frame - 1 : frame,
                             current * 75.5e-6 / Q, pair, fd_swing);
                end
            end
        end

        $display("model_tb done");
        $finish;
    end

endmodule
