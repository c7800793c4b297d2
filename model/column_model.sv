// Real-number model of one column: four pixels on the common-gate loop, the column follower, both sampling stages and the second buffer.

`timescale 1ns / 1ps

module column_model #(
    parameter string PARAMS  = "params.txt",  // block-run parameters of one corner
    parameter real   STEP_NS = 100.0,
    parameter int    SEED    = 1
) (
    input  logic [3:0] rst,    // pixel reset, active high
    input  logic [3:0] sel_b,  // row select, active low
    input  logic       shs,
    input  logic       shr,
    input  logic       xfer,
    output real        outs,
    output real        outr
);

    localparam real Q = 1.602177e-19;
    localparam real K = 1.380649e-23;

    // PARAMETERS FROM THE BLOCK RUNS
    real temperature_k;
    real vrst_v, fd_reset_v, select_step_v;
    real cfd [3];
    real dark_offset_v, dark_rate_v_per_s;
    real pd_v0, pd_slope_v, pd_drain, junction_is_a, junction_n;
    real cpd [2];
    real cpd_low_v, cpd_high_v;
    real cx [2];
    real fd_clamp_is_a, fd_clamp_n;
    real pd_dark_v;  // bias of a dark pixel, measured
    real follower [4];
    real fd_floor_v;
    real s1_a, s1_b, r1_a;
    real buffer [3];
    real r2_d;
    real c_s1_f, c_s2_f;
    real chain_noise_e;
    real ut;             // thermal voltage at the corner's temperature
    real chain_sigma_v;  // the chain noise at the FD, in volts

    // The file's lines, each used by exactly one name below
    localparam int LINES = 64;
    string path;
    string keys [LINES];
    real   values [LINES];
    bit    used [LINES];
    int    entries = 0;

    function automatic real parameter_value(input string key);
        for (int i = 0; i < entries; i++)
            if (keys[i] == key) begin
                used[i] = 1'b1;
                return values[i];
            end
        $fatal(1, "column_model: %s lacks parameter %s", path, key);
    endfunction

    task automatic read_parameters();
        int    file, count;
        string line, key;
        real   value;
        if (!$value$plusargs("params=%s", path)) path = PARAMS;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "column_model: cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            count = $sscanf(line, "%s %f", key, value);
            if (count != 2) $fatal(1, "column_model: unreadable line in %s: %s", path, line);
            if (entries == LINES) $fatal(1, "column_model: more than %0d parameters in %s", LINES, path);
            keys[entries] = key;
            values[entries] = value;
            used[entries] = 1'b0;
            entries++;
        end
        $fclose(file);

        temperature_k     = parameter_value("temperature_k");
        vrst_v            = parameter_value("vrst_v");
        fd_reset_v        = parameter_value("fd_reset_v");
        select_step_v     = parameter_value("select_step_v");
        cfd[0]            = parameter_value("cfd_0");
        cfd[1]            = parameter_value("cfd_1");
        cfd[2]            = parameter_value("cfd_2");
        dark_offset_v     = parameter_value("dark_offset_v");
        dark_rate_v_per_s = parameter_value("dark_rate_v_per_s");
        pd_v0             = parameter_value("pd_v0");
        pd_slope_v        = parameter_value("pd_slope_v");
        pd_drain          = parameter_value("pd_drain");
        cpd[0]            = parameter_value("cpd_0");
        cpd[1]            = parameter_value("cpd_1");
        cpd_low_v         = parameter_value("cpd_low_v");
        cpd_high_v        = parameter_value("cpd_high_v");
        cx[0]             = parameter_value("cx_0");
        cx[1]             = parameter_value("cx_1");
        fd_clamp_is_a     = parameter_value("fd_clamp_is_a");
        fd_clamp_n        = parameter_value("fd_clamp_n");
        pd_dark_v         = parameter_value("pd_dark_v");
        junction_is_a     = parameter_value("junction_is_a");
        junction_n        = parameter_value("junction_n");
        for (int i = 0; i < 4; i++) follower[i] = parameter_value($sformatf("follower_%0d", i));
        fd_floor_v        = parameter_value("fd_floor_v");
        s1_a              = parameter_value("s1_a");
        s1_b              = parameter_value("s1_b");
        r1_a              = parameter_value("r1_a");
        for (int i = 0; i < 3; i++) buffer[i] = parameter_value($sformatf("buffer_%0d", i));
        r2_d              = parameter_value("r2_d");
        c_s1_f            = parameter_value("c_s1_f");
        c_s2_f            = parameter_value("c_s2_f");
        chain_noise_e     = parameter_value("chain_noise_e");
        void'(parameter_value("vcont_v"));  // recorded, not used: the bias law already holds the loop's VCONT

        for (int i = 0; i < entries; i++)
            if (!used[i]) $fatal(1, "column_model: unknown parameter %s in %s", keys[i], path);

        ut = K * temperature_k / Q;
        chain_sigma_v = chain_noise_e * Q / c_fd(fd_reset_v);
    endtask

    // NOISE SOURCES
    // Box-Muller on the simulator's seeded generator, so each seed repeats exactly.
    int seed = SEED;
    function automatic real gauss();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // +noise=0 leaves out every noise term
    int noisy = 1;
    initial if (!$value$plusargs("noise=%d", noisy)) noisy = 1;

    function automatic real noise(input real sigma);
        return (noisy != 0) ? sigma * gauss() : 0.0;
    endfunction

    // PIXEL STATE
    real photocurrent [4];
    real v_fd [4];
    real v_pd [4];
    realtime released [4];  // when each row was last released

    task automatic set_photocurrent(input int pixel, input real current);
        photocurrent[pixel] = current;
    endtask

    // PD capacitance as a line in V_PD, held at the ends of the measured bias range
    function automatic real c_pd(input real v);
        if (v < cpd_low_v) v = cpd_low_v;
        if (v > cpd_high_v) v = cpd_high_v;
        return cpd[0] + cpd[1] * v;
    endfunction

    // Charge that the common gate moves onto the FD per volt of PD, a transcapacitance that lifts
    // the FD as the PD falls, on the same bias range
    function automatic real c_x(input real v);
        if (v < cpd_low_v) v = cpd_low_v;
        if (v > cpd_high_v) v = cpd_high_v;
        return cx[0] + cx[1] * v;
    endfunction

    // Current into an FD pulled below ground, through the reset device from VRST and the FD's
    // junction, and its slope
    real g_clamp;

    function automatic real i_clamp(input real v_fd_now);
        real arg;
        arg = -v_fd_now / (fd_clamp_n * ut);
        if (arg > 40.0) arg = 40.0;
        g_clamp = fd_clamp_is_a * $exp(arg) / (fd_clamp_n * ut);
        return fd_clamp_is_a * $exp(arg);
    endfunction

    // FD capacitance at its own voltage, as a selected row sees it
    function automatic real c_fd(input real v);
        return cfd[0] + v * (cfd[1] + v * cfd[2]);
    endfunction

    // Common-gate current: the photodiode's bias law, its drain dependence and the loss of saturation
    // in triode. Also gives the current's slopes against V_PD and V_FD for the implicit steps.
    real g_source, g_drain;

    function automatic real i_cg(input real v_pd_now, input real v_fd_now);
        real drive, drain, forward, reverse;
        drive = (pd_v0 + pd_drain * (v_fd_now - 0.8) - v_pd_now) / pd_slope_v;
        drain = -(v_fd_now - v_pd_now) / ut;
        if (drive > 40.0) drive = 40.0;
        if (drain > 40.0) drain = 40.0;
        forward = 1e-12 * $exp(drive);
        reverse = $exp(drain);
        g_source = forward * (1.0 - reverse) / pd_slope_v + forward * reverse / ut;
        g_drain = forward * (1.0 - reverse) * pd_drain / pd_slope_v + forward * reverse / ut;
        return forward * (1.0 - reverse);
    endfunction

    // Forward current of the photodiode junction, which clamps an over-exposed pixel, and its slope
    real g_junction;

    function automatic real i_junction(input real v_pd_now);
        real arg;
        arg = -v_pd_now / (junction_n * ut);
        if (arg > 40.0) arg = 40.0;
        if (arg <= 0.0) begin
            g_junction = 0.0;
            return 0.0;
        end
        g_junction = junction_is_a * $exp(arg) / (junction_n * ut);
        return junction_is_a * ($exp(arg) - 1.0);
    endfunction

    // Column follower, select and load, clamped where the readout run ends
    function automatic real v_col(input real v);
        if (v < fd_floor_v) v = fd_floor_v;
        return follower[0] + v * (follower[1] + v * (follower[2] + v * follower[3]));
    endfunction

    function automatic real v_buffer(input real v);
        return buffer[0] + v * (buffer[1] + v * buffer[2]);
    endfunction

    // INITIAL STATE
    // Each pixel starts dark at its measured bias, with its FD at VRST as the pixels idle in reset.
    initial begin
        read_parameters();
        for (int i = 0; i < 4; i++) begin
            photocurrent[i] = 0.0;
            v_fd[i] = vrst_v;
            v_pd[i] = pd_dark_v;
            released[i] = 0.0;
        end
    end

    // Steady bias from the bias law. A dark pixel takes its measured bias, where its common gate
    // passes only the PD node's leakage, which the model otherwise leaves out.
    task automatic settle_photodiode(input int pixel);
        if (photocurrent[pixel] > 0.0)
            v_pd[pixel] = pd_v0 + pd_drain * (v_fd[pixel] - 0.8) - pd_slope_v * $ln(photocurrent[pixel] / 1e-12);
        else
            v_pd[pixel] = pd_dark_v;
    endtask

    // CHARGE BALANCE OF EACH PIXEL
    // C_PD dV_PD/dt = I_CG + I_J - I_PH, each current with its full shot noise. The common gate's
    // own shot noise makes the charge that crosses it a Poisson count.
    real dt;
    initial dt = STEP_NS * 1e-9;

    // Both nodes take one backward-Euler step together, on the currents' slopes, since the common
    // gate and the junctions turn stiff in triode and in forward bias after an over-exposure.
    // C_FD dV_FD = -I_CG dt + I_CLAMP dt + C_X dV_PD.
    always begin
        #(STEP_NS);
        for (int i = 0; i < 4; i++) begin
            real current, cg, junction, clamp, c_node, a11, a12, a21, a22, b1, b2, det, d_pd, d_fd;
            current = photocurrent[i];
            if (rst[i]) v_fd[i] = vrst_v;
            cg = i_cg(v_pd[i], v_fd[i] + (sel_b[i] ? select_step_v : 0.0));
            junction = i_junction(v_pd[i]);
            clamp = i_clamp(v_fd[i]);
            if (noisy != 0) begin
                if (current > 0.0) current = current + gauss() * $sqrt(Q * current / dt);
                if (cg > 0.0) cg = cg + gauss() * $sqrt(Q * cg / dt);
            end
            c_node = c_fd(v_fd[i]);
            a11 = c_pd(v_pd[i]) + dt * (g_source + g_junction);
            a12 = -dt * g_drain;
            b1 = dt * (cg + junction - current);
            if (rst[i]) begin
                d_fd = 0.0;
                d_pd = b1 / a11;
            end else begin
                a21 = -dt * g_source - c_x(v_pd[i]);
                a22 = c_node + dt * (g_drain + g_clamp);
                b2 = dt * (clamp - cg);
                det = a11 * a22 - a12 * a21;
                d_pd = (b1 * a22 - a12 * b2) / det;
                d_fd = (a11 * b2 - a21 * b1) / det;
            end
            v_pd[i] = v_pd[i] + d_pd;
            v_fd[i] = v_fd[i] + d_fd;
        end
    end

    // RESET RELEASE AND SELECT CYCLE
    // v_fd is the FD as its selected row reads it. A released row's FD sits higher by the select
    // step, less the follower's relaxation, which returns when the row is selected again, so only
    // the common gate's drain sees the step. A select cycle leaves a small dark signal behind, an
    // offset and a leakage in proportion to the time the row was released.
    for (genvar g = 0; g < 4; g++) begin : pixel_events
        always @(negedge rst[g])
            v_fd[g] = fd_reset_v + noise($sqrt(K * temperature_k / c_fd(fd_reset_v)));
        always @(posedge sel_b[g])
            released[g] = $realtime;
        always @(negedge sel_b[g])
            if (!rst[g] && $realtime > released[g])
                v_fd[g] = v_fd[g] + dark_offset_v + dark_rate_v_per_s * ($realtime - released[g]) * 1e-9;
    end

    // SELECTED ROW ON THE COLUMN
    function automatic real column();
        for (int i = 0; i < 4; i++)
            if (!sel_b[i]) return v_col(v_fd[i]);
        return v_col(vrst_v);
    endfunction

    // FIRST SAMPLING STAGE
    // The followers' and gate line's noise, referred to the FD, is added once a pair at SHS.
    real cs1, cr1;
    initial begin
        cs1 = 0.0;
        cr1 = 0.0;
    end

    always @(negedge shs)
        cs1 = s1_a + s1_b * column() + noise($sqrt(K * temperature_k / c_s1_f)) + noise(chain_sigma_v);

    always @(negedge shr)
        cr1 = r1_a + s1_b * column() + noise($sqrt(K * temperature_k / c_s1_f));

    // SECOND BUFFER AND ITS SAMPLING STAGE
    real held_s, held_r;
    initial begin
        held_s = 0.0;
        held_r = 0.0;
    end

    always @(negedge xfer) begin
        held_s = v_buffer(cs1) + noise($sqrt(K * temperature_k / c_s2_f));
        held_r = v_buffer(cr1) + r2_d + noise($sqrt(K * temperature_k / c_s2_f));
    end

    assign outs = xfer ? v_buffer(cs1) : held_s;
    assign outr = xfer ? v_buffer(cr1) + r2_d : held_r;

endmodule
