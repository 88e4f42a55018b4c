`timescale 1ps/1ps
// tb_ristrim_cal: self-checking Icarus bench of the calibration logic around the channel's model
// (architecture, Calibration and Modes; model/ristrim_model.sv, which instantiates
// rtl/ristrim_cal.sv).
//
// The comparator is the model, with binary weights of S_MV and its offset set so that the trip
// point of code c is off + S_MV*(c - 31.5): no trial code is a balance. The bench sets the
// model's parameters through the instance: noise off, or noise_uv at slow_cold with several
// seeds. For the majority rule and the vote at balance the bench moves the model's input in
// calibration (its gap) before each decision: to given 16-vote words, or onto the trip point.
// Every registered vote (the logic's vote_q) is followed: the count and each kept bit must
// come from those votes alone.
//
// Prints "failures = N", "unknown_outputs = N" and "en_restart_edges = N", and ends with
// "N passed, N failed"; any failed check ends the run in $fatal (exit code 1), except with
// +report, with which the sign-off's bench judges the figures.
module tb_ristrim_cal;

    localparam int  T         = 5000;  // ps, 200 MHz
    localparam real T_CQ_NS   = 1.0;   // model's CLK to OUT (sampled at T/2)
    localparam int  DONE_EDGE = 113;   // falling edges from reset release to DONE, EN high
    localparam int  N_CAL_DEC = 107;   // clocked decisions with CAL=1: 16 counted a bit, the one
                                       // before each code change and the one after it dropped
    localparam int  LIMIT     = 120;   // cycles, specification
    localparam int  N_EN      = 3;     // rising edges from EN rising to the first fresh decision
    localparam real S_MV      = 1.0;   // trim step
    localparam real NOISE_SC  = 139.0; // uV, noise bench at slow_cold (README, Results)
    localparam int  T_SETTLE  = 1000;  // ps: outputs settle within this after a falling edge
    localparam int  T_RST     = 250;   // ps: outputs take their reset values within this

    real        vin_mv = 0.0;
    logic       CLK = 1'b0, RST_N = 1'b1, EN = 1'b1;
    logic       OUT, DONE;
    logic [5:0] TRIM;

    ristrim_model m (.VIN(vin_mv * 1e-3), .VCM(1.0), .CLK, .EN, .RST_N, .OUT, .DONE, .TRIM);

    // the logic's own outputs inside the model
    wire CAL = m.CAL, CMP_EN = m.CMP_EN, SR_RST = m.SR_RST;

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

    task automatic note(inout int v, input string what);
        if (v < 5) $display("  violation at %0t ps: %s", $time, what);
        v++;
    endtask

    // ---------------- the model's parameters ----------------
    real off_mv = 0.0;    // trip point of code c: off_mv + S_MV*(c - 31.5)

    function automatic real trip_mv(input logic [5:0] c);
        return off_mv + S_MV * ($itor(c) - 31.5);
    endfunction

    task automatic set_model(input real off, input real noise_uv, input int seed);
        off_mv     = off;
        m.offset_mv = off + 0.5 * S_MV;   // the model's trip at code 32
        m.noise_uv = noise_uv;
        m.seed     = seed;
        m.gap_mv   = 0.0;
    endtask

    initial begin : model_setup
        #1;   // after the model's own defaults
        m.w0_mv = S_MV;      m.w1_mv = 2 * S_MV;  m.w2_mv = 4 * S_MV;
        m.w3_mv = 8 * S_MV;  m.w4_mv = 16 * S_MV; m.w5_mv = 32 * S_MV;
        m.delay_ns = T_CQ_NS;
        set_model(0.0, 0.0, 1);
    end

    // ---------------- what OUT holds: the model's decisions as they land ----------------
    int r_edges = 0, f_edges = 0;
    int n_cal_dec = 0;          // clocked decisions with CAL=1 since the last reset release
    bit dec_valid = 0;          // OUT holds a decision (not cleared by SR_RST)
    bit dec_cal = 0;            // ... taken with CAL=1
    int dec_edge = -1;          // ... at this rising edge
    int last_clk_edge = -1;     // latest rising edge that clocked the comparator
    int sr_at_clock = 0;        // clocked rising edges with SR_RST not 0
    int v_model = 0, n_model_checked = 0;
    bit pend = 0;               // a decision with CAL=1 waits for the next falling edge
    int pend_bit = -1;          // ... taken on this bit's trial code
    bit pend_fresh = 0;         // ... within a period after TRIM or CAL changed
    bit code_new = 0;           // TRIM or CAL changed since the last clocked decision
    bit dec_fresh = 0;          // the latest clocked decision came within a period of a change

    function automatic int trial_bit(input logic [5:0] c);   // lowest set bit: bit under trial
        int b;
        trial_bit = -1;
        for (b = 5; b >= 0; b--) if (c[b]) trial_bit = b;
    endfunction

    task automatic land(input int e, input bit c_cal, input logic d_exp, input bit exact);
        #(int'(m.delay_ns * 1000.0) + 1);
        if (SR_RST === 1'b0) begin
            dec_valid = 1;
            dec_cal   = c_cal;
            dec_edge  = e;
            if (exact) begin
                n_model_checked++;
                if (OUT !== d_exp) note(v_model, $sformatf("model decided %b, expected %b", OUT, d_exp));
            end
        end
    endtask

    always @(posedge CLK) begin : comparator
        bit   c_cal;
        logic d_exp;
        r_edges++;
        if (CMP_EN === 1'b1) begin
            last_clk_edge = r_edges;
            c_cal = (CAL === 1'b1);
            if (SR_RST !== 1'b0) sr_at_clock++;
            // noiseless expectation: calibration sees -gap, the signal vin
            d_exp = ((c_cal ? -m.gap_mv : vin_mv) - trip_mv(TRIM)) > 0.0;
            if (c_cal) begin
                n_cal_dec++;
                pend = 1; pend_bit = trial_bit(TRIM); pend_fresh = code_new;
            end
            dec_fresh = code_new;
            code_new  = 0;
            fork land(r_edges, c_cal, d_exp, m.noise_uv == 0.0); join_none
        end
    end

    always @(SR_RST)
        if (SR_RST !== 1'b0) dec_valid = 0;

    // ---------------- the registered votes ----------------
    // Each decision with CAL=1 is registered in vote_q at the next falling edge and counted at
    // the one after; the first decision after a code change (TRIM given a whole period) does
    // not count, the next 16 of a trial code do, and the 17th (taken before the code
    // changes) does not. The bench keeps the registered values and checks that n_vote, n_one,
    // each kept bit and the final code follow from them.
    int   v_cnt [0:5];          // registered votes of each bit's trial (at most 16 counted)
    int   v_one [0:5];          // ... of them 1
    bit   v_dropped [0:5];      // the 17th decision was taken
    bit   v_fresh_dropped [0:5];  // the first decision after the code change was taken, not counted
    int   v_vote = 0, n_vote_checked = 0;
    int   mode = 0;             // 0 model alone, 1 vote patterns, 2 input at the trip point
    logic [15:0] pat [0:5];     // pat[b][j]: vote j of bit b
    int   edge_votes = 0, edge_new = 0;   // votes whose OUT changed at the sampling edge

    task automatic votes_clear();
        int b;
        for (b = 0; b < 6; b++) begin
            v_cnt[b] = 0; v_one[b] = 0; v_dropped[b] = 0; v_fresh_dropped[b] = 0;
        end
        pend = 0; code_new = 0;
    endtask

    function automatic int implied_code();
        int b;
        implied_code = 0;
        for (b = 0; b < 6; b++) if (v_one[b] >= 9) implied_code += (1 << b);
    endfunction

    // OUT changing at a falling edge itself: which value did the logic register?
    always @(OUT)
        if (RST_N === 1'b1 && CAL === 1'b1 && ($time % T) == 0) begin
            edge_votes++;
            fork begin
                #(T_SETTLE);
                if (m.u_cal.vote_q === OUT) edge_new++;
            end join_none
        end

    // ---------------- monitors ----------------
    bit armed = 0;        // reset has been asserted once
    bit done_seen = 0;    // DONE rose since the last reset assertion
    bit cmp_ever = 0;     // CMP_EN rose since the last reset assertion
    int f_rel = 0;        // f_edges at the last reset release
    int n_idle = 0;       // falling edges since release with CMP_EN low before the edge
    int n_idle_count = 0; // ... of them, edges that counted a bit's 16th vote: no decision to drop
    bit p_cmp_prev = 0;   // CMP_EN before the previous falling edge: the registered vote's
    int done_edge = -1;   // falling edges from release to the DONE edge
    int n_cal_at_done = -1;
    int en_edges = 0;     // rising edges since EN rose, while EN has stayed high
    bit en_up = 1;        // EN has stayed high since it rose
    int v_sig = 0, v_fresh = 0, v_pause = 0, v_frozen = 0, v_edge = 0, v_sr = 0,
        v_gclk = 0, v_done_rule = 0;
    int n_sig_checked = 0, n_fresh_checked = 0;

    always @(negedge RST_N) begin
        armed     = 1;
        done_seen = 0;
        cmp_ever  = 0;
        votes_clear();
    end
    always @(posedge RST_N) begin
        f_rel     = f_edges;
        n_idle    = 0;
        n_idle_count = 0;
        p_cmp_prev = 0;
        done_edge = -1;
        n_cal_dec = 0;
        votes_clear();
    end
    always @(posedge EN) begin en_edges = 0; en_up = 1; end
    always @(negedge EN) en_up = 0;

    // no output unknown after the first reset assertion: at every edge and at every change
    // (a packed vector: Icarus 13's $isunknown reads a concatenation as unknown)
    wire [10:0] outs = {OUT, DONE, TRIM, CAL, CMP_EN, SR_RST};
    task automatic unknown_at(input string where);
        if (unknown_outputs < 5)
            $display("  unknown output (%s) at %0t ps: OUT=%b DONE=%b TRIM=%b CAL=%b CMP_EN=%b SR_RST=%b",
                     where, $time, OUT, DONE, TRIM, CAL, CMP_EN, SR_RST);
        unknown_outputs++;
    endtask
    always @(posedge CLK or negedge CLK)
        if (armed && $isunknown(outs)) unknown_at("clock edge");
    always @(outs)   // 1 ps after a change: no unknown that lasts
        if (armed) fork begin #1 if ($isunknown(outs)) unknown_at("change"); end join_none

    always @(posedge CLK) if (EN === 1'b1 && en_up) en_edges++;

    // outputs change only at falling edges of CLK (within T_SETTLE), except when RST_N asserts them
    always @(TRIM, DONE, CAL, CMP_EN, SR_RST)
        if (armed && RST_N === 1'b1 && ($time % T) >= T_SETTLE) note(v_edge, "output changed between falling edges");

    // after DONE: the code never changes and DONE never falls until the next reset
    always @(TRIM, negedge DONE)
        if (done_seen && RST_N === 1'b1) note(v_frozen, "TRIM changed or DONE fell after DONE");

    // the search's clock is gated off after DONE
    always @(posedge m.u_cal.gclk_b)
        if (done_seen && RST_N === 1'b1) note(v_gclk, "search clock ran after DONE");

    always @(negedge CLK) begin : falling_edge
        logic [5:0] p_trim;
        logic       p_done, p_cal, p_cmp, p_sr, p_rst_n;
        bit         p_pend, p_fresh, p_dec_fresh;
        int         p_bit, b_now, b, j;
        f_edges++;
        p_trim = TRIM; p_done = DONE; p_cal = CAL; p_cmp = CMP_EN; p_sr = SR_RST; p_rst_n = RST_N;
        p_pend = pend; p_bit = pend_bit; p_fresh = pend_fresh; pend = 0;
        p_dec_fresh = dec_fresh;
        if (armed && RST_N === 1'b1 && p_done === 1'b1) begin
            // OUT is a decision on the signal whenever DONE=1 (architecture, Calibration)
            n_sig_checked++;
            if (!(dec_valid && !dec_cal)) note(v_sig, "DONE=1 but OUT is no decision on the signal");
            // EN restart: N_EN or more rising edges after EN rose, OUT is the latest decision
            if (en_up && EN === 1'b1 && en_edges >= N_EN) begin
                n_fresh_checked++;
                if (!(dec_edge == r_edges && last_clk_edge == r_edges))
                    note(v_fresh, "DONE=1, EN high for N_EN rising edges, OUT stale");
            end
        end
        #(T_SETTLE);  // after the logic's update at this edge
        if (armed && p_rst_n === 1'b1 && RST_N === 1'b1) begin
            // ---- the registered votes: counted one edge later, each bit kept from them ----
            if (p_cal === 1'b1) begin
                b = trial_bit(p_trim);
                b_now = (CAL === 1'b1) ? trial_bit(TRIM) : -1;
                if (b_now != b) begin
                    n_vote_checked++;
                    if (v_cnt[b] != 16 || TRIM[b] !== (v_one[b] >= 9))
                        note(v_vote, $sformatf("bit %0d set to %b after %0d registered votes, %0d of them 1",
                                               b, TRIM[b], v_cnt[b], v_one[b]));
                end else if (m.u_cal.n_vote !== v_cnt[b][3:0] || m.u_cal.n_one !== v_one[b][3:0])
                    note(v_vote, $sformatf("bit %0d: counted %0d votes, %0d ones; registered %0d, %0d",
                                           b, m.u_cal.n_vote, m.u_cal.n_one, v_cnt[b], v_one[b]));
            end
            if (p_pend && p_fresh)
                v_fresh_dropped[p_bit] = 1;
            else if (p_pend) begin
                if (v_cnt[p_bit] < 16) begin
                    v_cnt[p_bit]++;
                    v_one[p_bit] += (m.u_cal.vote_q === 1'b1);
                end else
                    v_dropped[p_bit] = 1;
            end
            // TRIM or CAL changed here: the next clocked decision is not counted
            if (TRIM !== p_trim || CAL !== p_cal) code_new = 1;
            // ---- the bench's input in calibration for the next decision ----
            if (CAL === 1'b1 && CMP_EN === 1'b1 && mode != 0) begin
                b = trial_bit(TRIM);
                j = v_cnt[b];
                if (mode == 1) begin
                    // 16 votes of the word; the 17th, not counted, the opposite of the 16th
                    m.gap_mv = ((j < 16) ? pat[b][j] : ~pat[b][15]) ? -trip_mv(TRIM) - 5.0
                                                                    : -trip_mv(TRIM) + 5.0;
                end else
                    m.gap_mv = -trip_mv(TRIM);   // calibration input on the trip point
            end
            // ---- the edge rules ----
            if (p_cmp !== 1'b1) n_idle++;
            if (p_cmp !== 1'b1 && (TRIM !== p_trim || CAL !== p_cal)) n_idle_count++;
            // a falling edge without a clocked decision changes nothing of the search
            // (TRIM and CAL move on the vote registered one edge earlier; DONE on this edge's)
            if ((p_cmp_prev !== 1'b1 && (TRIM !== p_trim || CAL !== p_cal)) ||
                (p_cmp !== 1'b1 && DONE !== p_done))
                note(v_pause, "search moved at a falling edge without a clocked decision");
            p_cmp_prev = p_cmp;
            // SR_RST: 1 until the comparator first runs, falls with CMP_EN, never rises again
            if (CMP_EN === 1'b1 && p_cmp !== 1'b1 && !cmp_ever && SR_RST !== 1'b0)
                note(v_sr, "SR_RST still high when CMP_EN rose");
            if (!cmp_ever && CMP_EN !== 1'b1 && SR_RST !== 1'b1)
                note(v_sr, "SR_RST released before the comparator ran");
            if (p_sr === 1'b0 && SR_RST !== 1'b0) note(v_sr, "SR_RST rose without reset");
            if (CMP_EN === 1'b1) cmp_ever = 1;
            // CAL falls once, after the 107th clocked decision with CAL=1 (less the counts at idle edges)
            if (p_cal === 1'b1 && CAL === 1'b0 && n_cal_dec != N_CAL_DEC - n_idle_count)
                note(v_done_rule, $sformatf("CAL fell after %0d decisions", n_cal_dec));
            if (p_cal === 1'b0 && CAL === 1'b1) note(v_done_rule, "CAL rose without reset");
            // DONE rises at the falling edge after the first clocked decision on the signal
            if (p_done === 1'b0 && DONE === 1'b1) begin
                done_edge     = f_edges - f_rel;
                n_cal_at_done = n_cal_dec;
                done_seen     = 1;
                if (!(p_cal === 1'b0 && p_cmp === 1'b1 && dec_valid && !dec_cal && dec_edge == r_edges))
                    note(v_done_rule, "DONE rose without a fresh decision on the signal");
                if (done_edge != DONE_EDGE + n_idle - n_idle_count - 4)
                    note(v_done_rule, $sformatf("DONE at edge %0d, expected %0d + %0d idle edges",
                                                done_edge, DONE_EDGE - 4, n_idle));
            end
            if (p_done === 1'b0 && DONE === 1'b0 && p_cal === 1'b0 && p_cmp === 1'b1 && !p_dec_fresh)
                note(v_done_rule, "clocked decision on the signal a period after CAL fell but DONE stayed low");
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
              SR_RST === 1'b1 && OUT === 1'b0,
              $sformatf("%s: reset state TRIM=%b DONE=%b CAL=%b CMP_EN=%b SR_RST=%b OUT=%b",
                        what, TRIM, DONE, CAL, CMP_EN, SR_RST, OUT));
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
        int b;
        wait_done(400, ok);
        check(ok, {what, ": DONE rose"});
        if (!ok) return;
        if (en_high) begin
            $display("%s: code %0d, DONE at falling edge %0d after reset release (limit %0d)", what,
                     TRIM, done_edge, LIMIT);
            check(done_edge == DONE_EDGE, $sformatf("%s: DONE at edge %0d, design %0d", what,
                                                    done_edge, DONE_EDGE));
            check(done_edge <= LIMIT, $sformatf("%s: DONE within %0d cycles", what, LIMIT));
        end else
            $display("%s: code %0d, DONE at falling edge %0d after reset release, %0d edges without a decision",
                     what, TRIM, done_edge, n_idle);
        check(n_cal_at_done == N_CAL_DEC - n_idle_count,
              $sformatf("%s: %0d decisions with CAL=1, %0d counts at edges without one", what,
                        n_cal_at_done, n_idle_count));
        check(CAL === 1'b0, {what, ": CAL low at DONE"});
        ok = 1;
        for (b = 0; b < 6; b++) if (v_cnt[b] != 16) ok = 0;
        check(ok && TRIM == implied_code(), $sformatf("%s: code %0d, implied by the registered votes %0d",
                                                      what, TRIM, implied_code()));
        if (exp_code >= 0)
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
    real offs_n [4] = '{-7.0, 0.0, 12.0, -20.0};   // trial trip points 0.5 mV or more from zero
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
        check(CMP_EN === 1'b0 && OUT === 1'b1 && DONE === 1'b1, "EN restart: stopped, OUT=1 held");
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
                if (OUT !== 1'b1 || DONE !== 1'b1) stale_ok = 0;  // still the old decision
                else stale_seen = 1;
            end else if (OUT !== 1'b0) stale_ok = 0;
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
        int i, k;
        logic [5:0] t_hold;

        // ---- reset with the clock not yet running an edge: outputs known at once ----
        #1000 set_model(offs[0], 0.0, 1);
        RST_N = 1'b0;
        #(T_RST) check_reset_state("first reset, no clock edge");
        #2700;
        check_reset_state("first reset, clock running");
        @(negedge CLK); #1700 RST_N = 1'b1;

        // ---- convergence over offsets of both signs and both range ends, no noise ----
        finish_cal(expect_code(offs[0]), 1, $sformatf("offset %+.1f mV", offs[0]));
        after_done(60, 0);
        for (i = 1; i < 13; i++) begin
            reset_pulse(300 + 347 * i, 2, 100 + 383 * i, "reset after DONE");
            set_model(offs[i], 0.0, 1);
            finish_cal(expect_code(offs[i]), 1, $sformatf("offset %+.1f mV", offs[i]));
            after_done(20, 0);
        end

        // ---- noise on: slow_cold's figure, a seed a run ----
        for (i = 0; i < 8; i++) begin
            reset_pulse(700 + 411 * i, 1, 1900 + 233 * i, "reset before a noisy run");
            set_model(offs_n[i % 4], NOISE_SC, 11 + i);
            finish_cal(expect_code(offs_n[i % 4]), 1,
                       $sformatf("offset %+.1f mV, noise %0.f uV, seed %0d", offs_n[i % 4], NOISE_SC, 11 + i));
            after_done(20, 0);
        end
        // four times the noise, trial trip points 0.5 mV from zero: a vote error moves the code by one
        for (i = 0; i < 4; i++) begin
            reset_pulse(1500 + 97 * i, 1, 2300, "reset before a run with four times the noise");
            set_model(-4.0, 4 * NOISE_SC, 101 + i);
            finish_cal(-1, 1, $sformatf("offset -4.0 mV, noise %0.f uV, seed %0d", 4 * NOISE_SC, 101 + i));
            check(TRIM >= expect_code(-4.0) - 1 && TRIM <= expect_code(-4.0) + 1,
                  $sformatf("four times the noise: code %0d within one of %0d", TRIM, expect_code(-4.0)));
        end
        set_model(0.0, 0.0, 1);

        // ---- majority vote: 9 of 16 keep, 8 clear, wherever the ones fall ----
        pat[5] = 16'hFF80; pat[4] = 16'hFF00; pat[3] = 16'h00FF;
        pat[2] = 16'h7FC0; pat[1] = 16'h0001; pat[0] = 16'hFFFE;
        reset_pulse(1200, 1, 2600, "vote pattern A");
        set_model(3.0, 0.0, 1); mode = 1;
        finish_cal(expect_pattern(), 1, "vote pattern A (9 last, 8 last, 8 first, 9, 1, 15)");
        check(expect_pattern() == 6'b100101, "vote pattern A expectation");
        for (i = 0; i < 6; i++) check(v_dropped[i], $sformatf("vote pattern A: bit %0d's 17th decision taken, not counted", i));
        // pattern B, with EN dropped inside bits: paused edges are not votes
        pat[5] = 16'h0000; pat[4] = 16'hFFFF; pat[3] = 16'h01FF;
        pat[2] = 16'h807F; pat[1] = 16'hAAAB; pat[0] = 16'h5554;
        mode = 0;
        reset_pulse(3300, 3, 800, "vote pattern B");
        set_model(3.0, 0.0, 1); mode = 1;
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
        mode = 0;

        // ---- a vote at balance: OUT changes at the sampling edge itself ----
        // The model's OUT lands 2.5 ns after the rising edge, on the falling edge at which the
        // logic samples it, and the bench holds the calibration input on the trip point of each
        // trial code, so the votes are the noise's signs and successive votes differ about half
        // the time. Which value the logic reads at such an edge is a race; the case shows that it
        // reads one: vote_q, from which n_vote, n_one, each kept bit and the code follow
        // (the registered-vote monitor above, and finish_cal's implied code).
        edge_votes = 0; edge_new = 0;
        for (i = 0; i < 6; i++) begin
            reset_pulse(2100 + 300 * i, 1, 1300, "reset before a vote at balance");
            set_model(0.0, NOISE_SC, 201 + i);
            m.delay_ns = 2.5; mode = 2;
            fork
                begin @(negedge CAL); mode = 0; m.gap_mv = 0.0; m.delay_ns = T_CQ_NS; end
                finish_cal(-1, 1, $sformatf("vote at balance, seed %0d", 201 + i));
            join
        end
        $display("vote at balance: OUT changed at the sampling edge in %0d votes; the logic registered the new value in %0d, the old in %0d",
                 edge_votes, edge_new, edge_votes - edge_new);
        check(edge_votes >= 100, $sformatf("vote at balance: OUT changed at the sampling edge (%0d votes)", edge_votes));
        set_model(0.0, 0.0, 1);

        // ---- reset in the middle of calibration restarts it ----
        reset_pulse(500, 2, 1500, "reset before mid-calibration test");
        set_model(-7.2, 0.0, 1);
        repeat (40) @(negedge CLK);
        t_hold = TRIM;
        check(CAL === 1'b1 && DONE === 1'b0 && TRIM !== 6'd32, "mid-calibration: searching");
        reset_pulse(3700, 2, 4200, "reset in mid-calibration (high phase)");
        set_model(12.3, 0.0, 1);   // new offset: the restarted search must find its own code
        finish_cal(expect_code(12.3), 1, "restart after mid-calibration reset");
        reset_pulse(1000, 0, 0, "prepare");  // released at once
        repeat (57) @(negedge CLK);
        // a short reset pulse between two edges, inside the low phase
        @(negedge CLK); #600 RST_N = 1'b0;
        #(T_RST) check_reset_state("short reset pulse in mid-calibration");
        set_model(-3.3, 0.0, 1);
        #650 RST_N = 1'b1;
        finish_cal(expect_code(-3.3), 1, "restart after a short reset pulse");

        // ---- EN low holds the search, which resumes where it stopped ----
        reset_pulse(2000, 2, 3000, "EN pause test");
        set_model(5.3, 0.0, 1);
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

        // ---- EN low as CAL falls: DONE waits for the first decision on the signal ----
        reset_pulse(1700, 1, 2900, "EN low at the end of calibration");
        set_model(-9.3, 0.0, 1);
        #1 wait (n_cal_dec == N_CAL_DEC - 1);   // after release; CMP_EN falls with CAL
        #(T/4) EN = 1'b0;
        repeat (8) @(negedge CLK); #(T_SETTLE);
        check(CAL === 1'b0 && CMP_EN === 1'b0 && DONE === 1'b0,
              $sformatf("EN low as CAL fell: code frozen, DONE low without a decision on the signal (CAL=%b CMP_EN=%b DONE=%b n_cal_dec=%0d)", CAL, CMP_EN, DONE, n_cal_dec));
        #2100 EN = 1'b1;
        finish_cal(expect_code(-9.3), 0, "EN low as CAL fell");

        // ---- EN low across reset release: nothing runs until EN rises ----
        EN = 1'b0;
        reset_pulse(900, 2, 2100, "EN low at reset release");
        set_model(-15.0, 0.0, 1);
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
        check(lat_max == N_EN, "EN restart: worst case equals N");
        check(lat_min == N_EN - 1, "EN restart: best case N - 1");
        check(stale_seen, "EN restart: OUT held the old decision with DONE=1 before the first fresh one");

        // ---- reset after DONE, and the search runs again ----
        after_done(10, 0);
        reset_pulse(2200, 1, 4900, "reset after the EN tests");
        set_model(25.0, 0.0, 1);
        finish_cal(expect_code(25.0), 1, "recalibration");
        after_done(40, 1);

        // ---- the monitors ----
        check(v_sig == 0,        $sformatf("OUT a decision on the signal at every falling edge with DONE=1 (%0d edges, %0d violations)", n_sig_checked, v_sig));
        check(v_fresh == 0,     $sformatf("EN rule: OUT fresh at falling edges with DONE=1, EN high %0d edges (%0d edges, %0d violations)", N_EN, n_fresh_checked, v_fresh));
        check(n_fresh_checked > 500, $sformatf("EN rule was exercised (%0d edges)", n_fresh_checked));
        check(v_vote == 0,      $sformatf("votes counted and bits kept from the registered votes (%0d bits, %0d violations)", n_vote_checked, v_vote));
        check(v_model == 0,     $sformatf("noiseless model decisions as expected (%0d decisions, %0d violations)", n_model_checked, v_model));
        check(v_pause == 0,     $sformatf("search held at falling edges without a clocked decision (%0d)", v_pause));
        check(v_frozen == 0,    $sformatf("code kept and DONE held after DONE (%0d)", v_frozen));
        check(v_gclk == 0,      $sformatf("search clock gated after DONE (%0d)", v_gclk));
        check(v_edge == 0,      $sformatf("outputs change only at falling edges or in reset (%0d)", v_edge));
        check(v_sr == 0,        $sformatf("SR_RST released when the comparator first runs (%0d)", v_sr));
        check(sr_at_clock == 0, $sformatf("SR_RST low at every clocked rising edge (%0d)", sr_at_clock));
        check(v_done_rule == 0, $sformatf("CAL and DONE edges (%0d)", v_done_rule));
        check(unknown_outputs == 0, $sformatf("no unknown output after the first reset (%0d)", unknown_outputs));

        $display("DONE rule held at %0d falling edges with DONE=1; the EN rule at %0d of them",
                 n_sig_checked, n_fresh_checked);
        $display("failures = %0d", n_fail);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("en_restart_edges = %0d", lat_max);
        // +report (the sign-off's run): the figures carry the failures, and the run ends plainly
        if (n_fail > 0 && !$test$plusargs("report")) $fatal(0, "%0d checks failed", n_fail);
        $finish(0);
    end

    // watchdog
    initial begin
        #(T * 40000);
        check(0, "watchdog: bench did not finish");
        $display("failures = %0d", n_fail);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(0, "watchdog");
    end

    final $display("%0d passed, %0d failed", n_pass, n_fail);

endmodule
