`timescale 1ns/1ps
// ristrim_model_record: many seeded calibrations of the model, each noiseless and noisy
module ristrim_model_record;

    real        VIN = 0.0, VCM = 1.0;
    logic       CLK = 1'b0, EN = 1'b1, RST_N = 1'b0;
    logic       OUT, DONE;
    logic [5:0] TRIM;

    ristrim_model m (.VIN, .VCM, .CLK, .EN, .RST_N, .OUT, .DONE, .TRIM);

    // 200 MHz: rising edges at 2.5 + 5k ns, falling at 5k ns
    always #2.5 CLK = ~CLK;

    // ---- the record's plusargs (the model reads its own: weights, noise, delay) ----
    string  label = "model";
    integer runs = 2000;          // calibrations
    integer first_seed = 1;       // run k's seed: first_seed + k
    real    offset_mean_mv = 0.0, offset_sigma_mv = 0.0;   // die's trip at code 32
    real    gap_mean_mv = 0.0,    gap_sigma_mv = 0.0;      // die's calibration gap

    // scatter a run's seed over the generator's cycle (successive seeds give near sequences)
    function automatic integer scatter(input integer s, input integer salt);
        scatter = (s ^ salt) * 32'h9E3779B1 + 32'h7F4A7C15;
    endfunction

    integer dseed;                // the die's draws
    function automatic real gauss();
        real u1, u2;
        u1 = ($unsigned($random(dseed)) + 1.0) / 4294967297.0;   // (0, 1)
        u2 = $unsigned($random(dseed)) / 4294967296.0;          // [0, 1)
        gauss = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // one calibration from reset, the die and noise set in reset; cycles = falling edges
    // from release to DONE
    task automatic calibrate(input real offset, gap, noise, input integer seed, output int cycles);
        @(negedge CLK); #1 RST_N = 1'b0;
        m.offset_mv = offset; m.gap_mv = gap; m.noise_uv = noise; m.seed = seed;
        repeat (2) @(negedge CLK);
        #1 RST_N = 1'b1;                             // between a falling and a rising edge
        cycles = 0;
        while (DONE !== 1'b1) begin
            @(negedge CLK); cycles++;
            #0.1;
            if (cycles >= 200 && DONE !== 1'b1)
                $fatal(1, "run with seed %0d: DONE did not rise within 200 cycles", m.seed);
        end
    endtask

    // cal trip point beyond the quantisation's interval (-step, 0]: the vote errors' share
    function automatic real excess(input logic [5:0] c);
        real tc, tn;
        tc = m.trip(c) + m.gap_mv;                   // calibration path at the code
        tn = (c < 63) ? m.trip(c + 6'd1) + m.gap_mv : 1.0;   // ... at the next code
        if (tc >= 0.0 && c > 0) excess = tc;         // code too high
        else if (tn < 0.0)      excess = -tn;        // code too low
        else                    excess = 0.0;
    endfunction

    initial begin : record
        real        noise_uv, offset, gap;
        int         k, s, cyc0, cyc;
        logic [5:0] code0;
        void'($value$plusargs("label=%s", label));
        void'($value$plusargs("runs=%d", runs));
        void'($value$plusargs("first_seed=%d", first_seed));
        void'($value$plusargs("offset_mean_mv=%f", offset_mean_mv));
        void'($value$plusargs("offset_sigma_mv=%f", offset_sigma_mv));
        void'($value$plusargs("gap_mean_mv=%f", gap_mean_mv));
        void'($value$plusargs("gap_sigma_mv=%f", gap_sigma_mv));
        #1 noise_uv = m.noise_uv;                    // after the model's plusargs
        $display("record %s runs %0d first_seed %0d offset_mean_mv %.4f offset_sigma_mv %.4f gap_mean_mv %.4f gap_sigma_mv %.4f noise_uv %.2f delay_ns %.3f w_mv %.4f %.4f %.4f %.4f %.4f %.4f",
                 label, runs, first_seed, offset_mean_mv, offset_sigma_mv, gap_mean_mv, gap_sigma_mv,
                 noise_uv, m.delay_ns, m.w0_mv, m.w1_mv, m.w2_mv, m.w3_mv, m.w4_mv, m.w5_mv);
        for (k = 1; k <= runs; k++) begin
            s = first_seed + k;
            dseed = scatter(s, 32'h5A5A5A5A);
            offset = offset_mean_mv + offset_sigma_mv * gauss();   // this die
            gap    = gap_mean_mv + gap_sigma_mv * gauss();
            calibrate(offset, gap, 0.0, 0, cyc0);                  // noiseless search
            code0 = TRIM;
            calibrate(offset, gap, noise_uv, scatter(s, 32'h3C3C3C3C), cyc);   // the run's noise
            $display("run %0d seed %0d offset_mv %.4f gap_mv %.4f code0 %0d code %0d residual0_mv %.4f residual_mv %.4f excess0_mv %.4f excess_mv %.4f cycles %0d",
                     k, scatter(s, 32'h3C3C3C3C), offset, gap, code0, TRIM, m.trip(code0), m.trip(TRIM),
                     excess(code0), excess(TRIM), cyc);
        end
        $display("record_runs = %0d", runs);
        $finish(0);
    end

endmodule
