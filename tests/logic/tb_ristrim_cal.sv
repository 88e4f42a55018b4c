`timescale 1ps/1ps
// tb_ristrim_cal: self-checking Icarus bench of ristrim_cal (architecture, Calibration and Modes).
//
// The comparator is behavioural, of known offset and no noise: the trip point of code c is
// off + s*(c - 31.5) with s = 1 mV, and the decision is 1 when the input (0 while CAL=1, the
// signal otherwise) minus the trip point is above 0. It decides at each rising edge at which
// CMP_EN is high and drives OUT_I T_CQ later, as the SR latch would, and holds it otherwise;
// SR_RST clears it. A pattern mode replaces the votes by given 16-vote words to test the
// majority rule (9 of 16 keep, a tie of 8 clears).
//
// Prints "failures = N" and "unknown_outputs = N", and ends with "N passed, N failed";
// any failed check ends the run in $fatal (exit code 1).
module tb_ristrim_cal;

    localparam int  T         = 5000;  // ps, 200 MHz
    localparam int  T_CQ      = 1000;  // ps, comparator clock to OUT (sampled at T/2)
    localparam int  DONE_EDGE = 107;   // falling edges from reset release to DONE, EN high
    localparam int  N_CAL_DEC = 102;   // clocked decisions with CAL=1: 6 bits x (16 + 1 dropped)
    localparam int  LIMIT     = 120;   // cycles, specification
    localparam int  N_EN      = 3;     // rising edges from EN rising to the first fresh decision
    localparam real S_MV      = 1.0;   // trim step
    localparam int  T_SETTLE  = 1000;  // ps: outputs settle within this after a falling edge
    localparam int  T_RST     = 250;   // ps: outputs take their reset values within this

    logic       CLK = 1'b0, RST_N = 1'b1, EN = 1'b1, OUT_I = 1'b0;
    logic       DONE, CAL, CMP_EN, SR_RST;
    logic [5:0] TRIM;

    ristrim_cal dut (.CLK, .RST_N, .EN, .OUT_I, .DONE, .TRIM, .CAL, .CMP_EN, .SR_RST);

    always #(T/2) CLK = ~CLK;   // rising edges at T/2 + k*T, falling edges at k*T

    // ---------------- checks ----------------
    int n_pass = 0, n_fail = 0, unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // ---------------- behavioural comparator and SR latch ----------------
    real         off_mv = 0.0, vin_mv = 0.0;
    bit          pat_mode = 0;
    logic [15:0] pat [0:5];       // pat[b][j]: vote j of bit b
    int          r_edges = 0, f_edges = 0;
    int          n_cal_dec = 0;   // clocked decisions with CAL=1 since the last reset release
    bit          dec_valid = 0;   // OUT_I holds a decision (not cleared by SR_RST)
    bit          dec_cal = 0;     // ... taken with CAL=1
    int          dec_edge = -1;   // ... at this rising edge
    int          last_clk_edge = -1;  // latest rising edge that clocked the comparator
    int          sr_at_clock = 0; // clocked rising edges with SR_RST not 0

    function automatic real trip_mv(input logic [5:0] c);
        return off_mv + S_MV * ($itor(c) - 31.5);
    endfunction

    always @(posedge CLK) begin : comparator
        logic d;
        bit   c_cal;
        int   e, b;
        r_edges++;
        if (CMP_EN === 1'b1) begin
            e = r_edges;
            last_clk_edge = e;
            c_cal = (CAL === 1'b1);
            if (SR_RST !== 1'b0) sr_at_clock++;
            if (pat_mode && c_cal && n_cal_dec < N_CAL_DEC) begin
                // 17 decisions a bit: the 17th, taken before the code changes, is not counted
                b = 5 - n_cal_dec / 17;
                d = (n_cal_dec % 17 == 16) ? ~pat[b][15] : pat[b][n_cal_dec % 17];
            end else
                d = ((c_cal ? 0.0 : vin_mv) - trip_mv(TRIM)) > 0.0;
            if (c_cal) n_cal_dec++;
            #(T_CQ);
            if (SR_RST === 1'b0) begin
                OUT_I     = d;
                dec_valid = 1;
                dec_cal   = c_cal;
                dec_edge  = e;
            end
        end
    end

    always @(SR_RST)
        if (SR_RST !== 1'b0) begin
            OUT_I     = 1'b0;
            dec_valid = 0;
        end

    // ---------------- monitors ----------------
    bit armed = 0;        // reset has been asserted once
    bit done_seen = 0;    // DONE rose since the last reset assertion
    bit cmp_ever = 0;     // CMP_EN rose since the last reset assertion
    int f_rel = 0;        // f_edges at the last reset release
    int n_idle = 0;       // falling edges since release with CMP_EN low before the edge
    int done_edge = -1;   // falling edges from release to the DONE edge
    int n_cal_at_done = -1;
    int en_edges = 0;     // rising edges since EN rose, while EN has stayed high
    bit en_up = 1;        // EN has stayed high since it rose
    int v_sig = 0, v_fresh = 0, v_pause = 0, v_frozen = 0, v_edge = 0, v_sr = 0,
        v_gclk = 0, v_done_rule = 0, v_rst = 0;
    int n_sig_checked = 0, n_fresh_checked = 0;

    task automatic note(inout int v, input string what);
        if (v < 5) $display("  violation at %0t ps: %s", $time, what);
        v++;
    endtask

    always @(negedge RST_N) begin
        armed     = 1;
        done_seen = 0;
        cmp_ever  = 0;
    end
    always @(posedge RST_N) begin
        f_rel     = f_edges;
        n_idle    = 0;
        done_edge = -1;
        n_cal_dec = 0;
    end
    always @(posedge EN) begin en_edges = 0; en_up = 1; end
    always @(negedge EN) en_up = 0;

    // no output unknown at any edge after the first reset assertion (a packed vector:
    // Icarus 13's $isunknown reads a concatenation as unknown)
    wire [9:0] outs = {DONE, TRIM, CAL, CMP_EN, SR_RST};
    always @(posedge CLK or negedge CLK)
        if (armed && $isunknown(outs)) begin
            if (unknown_outputs < 5) $display("  unknown output at %0t ps: DONE=%b TRIM=%b CAL=%b CMP_EN=%b SR_RST=%b", $time, DONE, TRIM, CAL, CMP_EN, SR_RST);
            unknown_outputs++;
        end

    always @(posedge CLK) if (EN === 1'b1 && en_up) en_edges++;

    // outputs change only at falling edges of CLK (within T_SETTLE), except when RST_N asserts them
    always @(TRIM, DONE, CAL, CMP_EN, SR_RST)
        if (armed && RST_N === 1'b1 && ($time % T) >= T_SETTLE) note(v_edge, "output changed between falling edges");

    // after DONE: the code never changes and DONE never falls until the next reset
    always @(TRIM, negedge DONE)
        if (done_seen && RST_N === 1'b1) note(v_frozen, "TRIM changed or DONE fell after DONE");

    // the search's clock is gated off after DONE
    always @(posedge dut.gclk_b)
        if (done_seen && RST_N === 1'b1) note(v_gclk, "search clock ran after DONE");

    always @(negedge CLK) begin : falling_edge
        logic [5:0] p_trim;
        logic       p_done, p_cal, p_cmp, p_sr, p_rst_n;
        f_edges++;
        p_trim = TRIM; p_done = DONE; p_cal = CAL; p_cmp = CMP_EN; p_sr = SR_RST; p_rst_n = RST_N;
        if (armed && RST_N === 1'b1 && p_done === 1'b1) begin
            // OUT is a decision on the signal whenever DONE=1 (architecture, Calibration)
            n_sig_checked++;
            if (!(dec_valid && !dec_cal)) note(v_sig, "DONE=1 but OUT_I is no decision on the signal");
            // EN restart: N_EN or more rising edges after EN rose, OUT is the latest decision
            if (en_up && EN === 1'b1 && en_edges >= N_EN) begin
                n_fresh_checked++;
                if (!(dec_edge == r_edges && last_clk_edge == r_edges))
                    note(v_fresh, "DONE=1, EN high for N_EN rising edges, OUT_I stale");
            end
        end
        #(T_SETTLE);  // after the logic's update at this edge
        if (armed && p_rst_n === 1'b1 && RST_N === 1'b1) begin
            if (p_cmp !== 1'b1) n_idle++;
            // a falling edge without a clocked decision changes nothing of the search
            if (p_cmp !== 1'b1 && (TRIM !== p_trim || CAL !== p_cal || DONE !== p_done))
                note(v_pause, "search moved at a falling edge without a clocked decision");
            // SR_RST: 1 until the comparator first runs, falls with CMP_EN, never rises again
            if (CMP_EN === 1'b1 && p_cmp !== 1'b1 && !cmp_ever && SR_RST !== 1'b0)
                note(v_sr, "SR_RST still high when CMP_EN rose");
            if (!cmp_ever && CMP_EN !== 1'b1 && SR_RST !== 1'b1)
                note(v_sr, "SR_RST released before the comparator ran");
            if (p_sr === 1'b0 && SR_RST !== 1'b0) note(v_sr, "SR_RST rose without reset");
            if (CMP_EN === 1'b1) cmp_ever = 1;
            // CAL falls once, only at the 96th counted vote
            if (p_cal === 1'b1 && CAL === 1'b0 && n_cal_dec != N_CAL_DEC)
                note(v_done_rule, $sformatf("CAL fell after %0d votes", n_cal_dec));
            if (p_cal === 1'b0 && CAL === 1'b1) note(v_done_rule, "CAL rose without reset");
            // DONE rises at the falling edge after the first clocked decision on the signal
            if (p_done === 1'b0 && DONE === 1'b1) begin
                done_edge     = f_edges - f_rel;
                n_cal_at_done = n_cal_dec;
                done_seen     = 1;
                if (!(p_cal === 1'b0 && p_cmp === 1'b1 && dec_valid && !dec_cal && dec_edge == r_edges))
                    note(v_done_rule, "DONE rose without a fresh decision on the signal");
                if (done_edge != DONE_EDGE - 4 + n_idle)
                    note(v_done_rule, $sformatf("DONE at edge %0d, expected 103 + %0d idle edges",
                                                done_edge, n_idle));
            end
            if (p_done === 1'b0 && DONE === 1'b0 && p_cal === 1'b0 && p_cmp === 1'b1)
                note(v_done_rule, "clocked decision on the signal but DONE stayed low");
        end
    end

    // ---------------- tasks ----------------
    function automatic int expect_code(input real off);
        // the largest code whose trip point lies below zero; 0 when none does
        int c;
        expect_code = 0;
        for (c = 0; c < 64; c++) if (off + S_MV * ($itor(c) - 31.5) < 0.0) expect_code = c;
    endfunction

    function automatic int expect_pattern();
        int b, j, ones;
        expect_pattern = 0;
        for (b = 0; b < 6; b++) begin
            ones = 0;
            for (j = 0; j < 16; j++) ones += pat[b][j];
            if (ones >= 9) expect_pattern += (1 << b);
        end
    endfunction

    task automatic check_reset_state(input string what);
        check(TRIM === 6'd32 && DONE === 1'b0 && CAL === 1'b1 && CMP_EN === 1'b0 &&
              SR_RST === 1'b1 && OUT_I === 1'b0,
              $sformatf("%s: reset state TRIM=%b DONE=%b CAL=%b CMP_EN=%b SR_RST=%b OUT_I=%b",
                        what, TRIM, DONE, CAL, CMP_EN, SR_RST, OUT_I));
    endtask

    // assert RST_N at phase a (ps after a falling edge), hold, release at phase r
    task automatic reset_pulse(input int a, input int cycles, input int r, input string what);
        @(negedge CLK); #(a);
        RST_N = 1'b0;
        #(T_RST) check_reset_state({what, ", at once"});
        repeat (cycles) @(negedge CLK);
        #(r);
        check_reset_state({what, ", before release"});
        RST_N = 1'b1;
    endtask

    task automatic wait_done(input int max_edges, output bit ok);
        int k;
        ok = 0;
        for (k = 0; k < max_edges; k++) begin
            @(negedge CLK); #(T_SETTLE + 1);  // after the edge monitor
            if (DONE === 1'b1) begin ok = 1; break; end
        end
    endtask

    task automatic finish_cal(input int exp_code, input bit en_high, input string what);
        bit ok;
        wait_done(400, ok);
        check(ok, {what, ": DONE rose"});
        if (!ok) return;
        if (en_high) begin
            $display("%s: DONE at falling edge %0d after reset release (limit %0d)", what,
                     done_edge, LIMIT);
            check(done_edge == DONE_EDGE, $sformatf("%s: DONE at edge %0d, design %0d", what,
                                                    done_edge, DONE_EDGE));
            check(done_edge <= LIMIT, $sformatf("%s: DONE within %0d cycles", what, LIMIT));
        end else
            $display("%s: DONE at falling edge %0d after reset release, %0d edges without a decision",
                     what, done_edge, n_idle);
        check(n_cal_at_done == N_CAL_DEC, $sformatf("%s: %0d decisions with CAL=1", what, n_cal_at_done));
        check(CAL === 1'b0, {what, ": CAL low at DONE"});
        check(TRIM == exp_code, $sformatf("%s: code %0d, expected %0d", what, TRIM, exp_code));
    endtask

    // run the signal for a while after DONE: a ramp, and EN dropped at a few phases
    task automatic after_done(input int cycles, input bit toggle_en);
        int k;
        logic [5:0] code;
        code = TRIM;
        for (k = 0; k < cycles; k++) begin
            @(posedge CLK); #(T/4);
            vin_mv = -3.0 + 6.0 * k / cycles;
            if (toggle_en && (k % 23) == 7)  begin #(137 * (k % 5)); EN = 1'b0; end
            if (toggle_en && (k % 23) == 12) begin #(311 * (k % 7)); EN = 1'b1; end
        end
        EN = 1'b1;
        repeat (4) @(posedge CLK);
        check(DONE === 1'b1 && TRIM === code, "after DONE: DONE held and code kept");
    endtask

    // ---------------- the cases ----------------
    real offs [13] = '{5.3, -7.2, 0.2, -0.2, 0.0, 10.5, 20.0, -20.0, 31.2, 31.6, -31.4, -31.6, 45.0};
    int  lat_min = 1000, lat_max = 0;
    bit  stale_seen = 0;

    task automatic en_restart(input int phase);
        // DONE=1; OUT holds a 1 from the signal; EN low; then the input goes negative and EN
        // rises at 'phase' ps after a rising edge
        int r0, r_first, k;
        bit stale_ok = 1;
        vin_mv = 5.0; EN = 1'b1;
        repeat (6) @(posedge CLK);
        #(T/4); EN = 1'b0;
        repeat (6) @(posedge CLK);
        check(CMP_EN === 1'b0 && OUT_I === 1'b1 && DONE === 1'b1, "EN restart: stopped, OUT=1 held");
        #(T/4); vin_mv = -5.0;
        @(posedge CLK); #(phase);
        EN = 1'b1; r0 = r_edges;
        // rising edges r0+1, r0+2, ...: find the first that clocks the comparator
        r_first = -1;
        for (k = 0; k < 6; k++) begin
            @(posedge CLK); #1;
            if (CMP_EN === 1'b1 && r_first < 0) r_first = r_edges;
            @(negedge CLK);
            if (r_first < 0) begin
                if (OUT_I !== 1'b1 || DONE !== 1'b1) stale_ok = 0;  // still the old decision
                else stale_seen = 1;
            end else if (OUT_I !== 1'b0) stale_ok = 0;
        end
        check(r_first > 0 && stale_ok, $sformatf("EN restart at phase %0d ps: OUT stale, then fresh", phase));
        if (r_first > 0) begin
            $display("EN restart at %4d ps after a rising edge: first decision at rising edge %0d after EN rose",
                     phase, r_first - r0);
            check(r_first - r0 <= N_EN, $sformatf("EN restart latency %0d <= %0d", r_first - r0, N_EN));
            if (r_first - r0 < lat_min) lat_min = r_first - r0;
            if (r_first - r0 > lat_max) lat_max = r_first - r0;
        end
    endtask

    initial begin : main
        int i, k, code;
        bit ok;
        logic [5:0] t_hold;

        // ---- reset with the clock not yet running an edge: outputs known at once ----
        off_mv = offs[0];
        #1000 RST_N = 1'b0;
        #(T_RST) check_reset_state("first reset, no clock edge");
        #2700;
        check_reset_state("first reset, clock running");
        @(negedge CLK); #1700 RST_N = 1'b1;

        // ---- convergence over offsets of both signs and both range ends ----
        finish_cal(expect_code(offs[0]), 1, $sformatf("offset %+.1f mV", offs[0]));
        after_done(60, 0);
        for (i = 1; i < 13; i++) begin
            off_mv = offs[i];
            reset_pulse(300 + 347 * i, 2, 100 + 383 * i, "reset after DONE");
            finish_cal(expect_code(offs[i]), 1, $sformatf("offset %+.1f mV", offs[i]));
            after_done(20, 0);
        end

        // ---- majority vote: 9 of 16 keep, 8 clear, wherever the ones fall ----
        pat[5] = 16'hFF80; pat[4] = 16'hFF00; pat[3] = 16'h00FF;
        pat[2] = 16'h7FC0; pat[1] = 16'h0001; pat[0] = 16'hFFFE;
        pat_mode = 1; off_mv = 3.0;
        reset_pulse(1200, 1, 2600, "vote pattern A");
        finish_cal(expect_pattern(), 1, "vote pattern A (9 last, 8 last, 8 first, 9, 1, 15)");
        check(expect_pattern() == 6'b100101, "vote pattern A expectation");
        // pattern B, with EN dropped inside bits: paused edges are not votes
        pat[5] = 16'h0000; pat[4] = 16'hFFFF; pat[3] = 16'h01FF;
        pat[2] = 16'h807F; pat[1] = 16'hAAAB; pat[0] = 16'h5554;
        reset_pulse(3300, 3, 800, "vote pattern B");
        fork
            begin
                repeat (11) @(negedge CLK); #1900 EN = 1'b0;
                repeat (5)  @(negedge CLK); #700  EN = 1'b1;
                repeat (37) @(negedge CLK); #3100 EN = 1'b0;
                repeat (9)  @(negedge CLK); #4100 EN = 1'b1;
                repeat (40) @(negedge CLK); #2600 EN = 1'b0;
                repeat (2)  @(negedge CLK); #2400 EN = 1'b1;
            end
            finish_cal(expect_pattern(), 0, "vote pattern B with EN pauses");
        join
        check(expect_pattern() == 6'b011010, "vote pattern B expectation");
        pat_mode = 0;

        // ---- reset in the middle of calibration restarts it ----
        off_mv = -7.2;
        reset_pulse(500, 2, 1500, "reset before mid-calibration test");
        repeat (40) @(negedge CLK);
        t_hold = TRIM;
        check(CAL === 1'b1 && DONE === 1'b0 && TRIM !== 6'd32, "mid-calibration: searching");
        off_mv = 12.3;   // new offset: the restarted search must find its own code
        reset_pulse(3700, 2, 4200, "reset in mid-calibration (high phase)");
        finish_cal(expect_code(12.3), 1, "restart after mid-calibration reset");
        reset_pulse(1000, 0, 0, "prepare");  // released at once
        repeat (57) @(negedge CLK);
        off_mv = -3.3;
        // a short reset pulse between two edges, inside the low phase
        @(negedge CLK); #600 RST_N = 1'b0;
        #(T_RST) check_reset_state("short reset pulse in mid-calibration");
        #650 RST_N = 1'b1;
        finish_cal(expect_code(-3.3), 1, "restart after a short reset pulse");

        // ---- EN low holds the search, which resumes where it stopped ----
        off_mv = 5.3;
        reset_pulse(2000, 2, 3000, "EN pause test");
        repeat (30) @(negedge CLK); #1300 EN = 1'b0;
        repeat (2) @(negedge CLK); #(T_SETTLE);
        t_hold = TRIM;
        k = n_cal_dec;
        repeat (17) @(negedge CLK);
        check(CMP_EN === 1'b0 && TRIM === t_hold && n_cal_dec == k && CAL === 1'b1,
              "EN low: comparator stopped, search held");
        #3900 EN = 1'b1;
        repeat (60) @(negedge CLK); #4700 EN = 1'b0;
        repeat (7) @(negedge CLK); #200 EN = 1'b1;
        finish_cal(expect_code(5.3), 0, "EN paused twice");
        check(done_edge > DONE_EDGE, "EN pauses delayed DONE");

        // ---- EN low across reset release: nothing runs until EN rises ----
        off_mv = -15.0;
        EN = 1'b0;
        reset_pulse(900, 2, 2100, "EN low at reset release");
        repeat (25) @(negedge CLK); #(T_SETTLE);
        check(CMP_EN === 1'b0 && SR_RST === 1'b1 && TRIM === 6'd32 && CAL === 1'b1 &&
              n_cal_dec == 0, "EN low after reset: comparator idle, SR latch held");
        #1234 EN = 1'b1;
        finish_cal(expect_code(-15.0), 0, "EN raised after reset release");

        // ---- after DONE: code and DONE kept while the signal and EN move ----
        after_done(300, 1);

        // ---- EN-restart latency at several phases of EN ----
        for (k = 0; k < 20; k++) en_restart(1 + 250 * k);
        en_restart(T/2 - 1);  // just before a falling edge
        en_restart(T/2 + 1);  // just after a falling edge
        en_restart(T - 1);    // just before a rising edge
        $display("EN restart latency: %0d to %0d rising edges (N = %0d)", lat_min, lat_max, N_EN);
        $display("en_restart_edges = %0d", lat_max);  // a figure of the sign-off's logicrtl bench
        check(lat_max == N_EN, "EN restart: worst case equals N");
        check(lat_min == N_EN - 1, "EN restart: best case N - 1");
        check(stale_seen, "EN restart: OUT held the old decision with DONE=1 before the first fresh one");

        // ---- reset after DONE, and the search runs again ----
        after_done(10, 0);
        off_mv = 25.0;
        reset_pulse(2200, 1, 4900, "reset after the EN tests");
        finish_cal(expect_code(25.0), 1, "recalibration");
        after_done(40, 1);

        // ---- the monitors ----
        check(v_sig == 0,        $sformatf("OUT a decision on the signal at every falling edge with DONE=1 (%0d edges, %0d violations)", n_sig_checked, v_sig));
        check(v_fresh == 0,     $sformatf("EN rule: OUT fresh at falling edges with DONE=1, EN high %0d edges (%0d edges, %0d violations)", N_EN, n_fresh_checked, v_fresh));
        check(n_fresh_checked > 500, $sformatf("EN rule was exercised (%0d edges)", n_fresh_checked));
        check(v_pause == 0,     $sformatf("search held at falling edges without a clocked decision (%0d)", v_pause));
        check(v_frozen == 0,    $sformatf("code kept and DONE held after DONE (%0d)", v_frozen));
        check(v_gclk == 0,      $sformatf("search clock gated after DONE (%0d)", v_gclk));
        check(v_edge == 0,      $sformatf("outputs change only at falling edges or in reset (%0d)", v_edge));
        check(v_sr == 0,        $sformatf("SR_RST released when the comparator first runs (%0d)", v_sr));
        check(sr_at_clock == 0, $sformatf("SR_RST low at every clocked rising edge (%0d)", sr_at_clock));
        check(v_done_rule == 0, $sformatf("CAL and DONE edges (%0d)", v_done_rule));
        check(unknown_outputs == 0, $sformatf("no unknown output at any edge after reset (%0d)", unknown_outputs));

        $display("DONE rule held at %0d falling edges with DONE=1; the EN rule at %0d of them",
                 n_sig_checked, n_fresh_checked);
        $display("failures = %0d", n_fail);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (n_fail > 0) $fatal(0, "%0d checks failed", n_fail);
        $finish(0);
    end

    // watchdog
    initial begin
        #(T * 20000);
        check(0, "watchdog: bench did not finish");
        $display("failures = %0d", n_fail);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(0, "watchdog");
    end

    final $display("%0d passed, %0d failed", n_pass, n_fail);

endmodule
