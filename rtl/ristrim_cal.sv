`timescale 1ns/100ps
// ristrim_cal: start-up calibration of the ristrim comparator channel (architecture,
// Calibration and Modes). Synthesisable: no initial block, no delay, one latch (the clock gate).
//
// Every register works on the falling edge of CLK. The comparator decides at a rising edge when
// CMP_EN is high (the clock driver ANDs CLK with CMP_EN); OUT_I carries that decision within
// 1.5 ns, and the logic samples it at the next falling edge, half a period later, and changes
// TRIM there, while the comparator precharges. So every vote is a decision taken with the code
// on TRIM, and a vote is counted only when CMP_EN was high during the high phase just before
// the falling edge (CMP_EN changes only at falling edges, so its value at a falling edge says
// whether the rising edge before it clocked the comparator).
//
// Search: code 100000 (32) after reset; for bit 5 down to 0, set the bit, take 16 votes, keep
// the bit if at least 9 are 1 (the trip point is still below zero), clear it otherwise (a tie
// of 8 clears). TRIM changes at the falling edge of the 16th vote, so the next rising edge
// already uses the next trial code. CAL falls at the falling edge of the 96th vote (code
// frozen); DONE rises at the falling edge after the first clocked decision on the signal
// (CAL=0), so OUT_I holds a decision on the signal at every falling edge with DONE=1.
//
// Timing from reset release, EN high: RST_N rises; falling edges 1 and 2 release the reset
// synchroniser, 3 and 4 pass EN through its synchroniser (CMP_EN rises and SR_RST falls at
// edge 4), edges 5 to 100 count the 96 votes (CAL falls at edge 100), DONE rises at edge 101.
// DONE thus rises at the 101st falling edge after RST_N rises, 100 to 101 periods after it
// (limit 120 cycles); every falling edge with CMP_EN low adds one.
//
// EN restart latency: CMP_EN follows EN through a two-flop synchroniser, so it rises at the
// second falling edge after EN rises, and the first rising edge that clocks the comparator is
// the third rising edge after EN rises at worst (EN rising in the low phase of CLK, or just
// missing a falling edge) and the second at best (EN rising in the high phase). Until then OUT
// holds the last decision taken before EN fell. N = 3: at every falling edge with DONE=1 that
// follows the 3rd or a later rising edge since EN rose, while EN has stayed high, OUT is the
// decision on the signal taken at the rising edge just before. DONE never falls; it says that
// the code is final and that OUT is the signal's (never a vote), and the N-edge rule says when
// that decision is fresh after EN restarts the comparator.
//
// Modes: RST_N low (asynchronous assert through the reset synchroniser, synchronous release):
// TRIM=32, DONE=0, CAL=1, CMP_EN=0, SR_RST=1. EN low: CMP_EN=0 stops the comparator in
// precharge and pauses the search, which resumes where it stopped. SR_RST falls when the
// comparator first runs (same edge as CMP_EN) and stays low until the next reset. After DONE
// the search's clock is gated off until the next reset; the reset and EN synchronisers keep CLK.
//
// Timing: RST_N and EN are asynchronous; their paths into rst_meta, the reset pins and en_meta
// are not timed. en_meta, the first EN stage, feeds both CMP_EN and SR_RST, so SR_RST falls at
// the edge where CMP_EN first rises.
module ristrim_cal (
    input  logic       CLK,     // 200 MHz; comparator decides at its rising edge
    input  logic       RST_N,   // asynchronous, active low
    input  logic       EN,      // asynchronous enable
    input  logic       OUT_I,   // SR latch output: the comparator's decision
    output logic       DONE,    // code final and OUT is a decision on the signal
    output logic [5:0] TRIM,    // trim code, offset binary (shift s*(TRIM-31.5))
    output logic       CAL,     // 1: comparator inputs shorted to VCM
    output logic       CMP_EN,  // clock enable of the comparator (changes at falling edges only)
    output logic       SR_RST   // clears the SR latch (OUT=0)
);

    // ---- reset synchroniser: asserts with RST_N, releases at the second falling edge ----
    logic rst_meta, rst_n_i;
    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) {rst_n_i, rst_meta} <= 2'b00;
        else        {rst_n_i, rst_meta} <= {rst_meta, 1'b1};

    // ---- EN synchroniser, always clocked; its second flop is CMP_EN ----
    logic en_meta;
    always_ff @(negedge CLK or negedge rst_n_i)
        if (!rst_n_i) {CMP_EN, en_meta} <= 2'b00;
        else          {CMP_EN, en_meta} <= {en_meta, EN};

    // ---- clock gate of the search registers ----
    // clk_b = ~CLK; the latch is open while CLK is high (clk_b low), so gate_q changes only
    // while the gated clock is held low, and gclk_b = clk_b & gate_q rises only with a falling
    // edge of CLK: glitch-free. The search's flops take the rising edge of gclk_b, i.e. the
    // falling edge of CLK. Written as RTL, it maps to a latch transparent while CLK is high
    // (sky130_fd_sc_hd__dlxtp) and an AND; it is the function of the integrated clock gate
    // sky130_fd_sc_hd__dlclkp (latch_posedge: GATE latched while its CLK is low,
    // GCLK = CLK & latched GATE) on the inverted clock, which may stand in its place.
    logic clk_b, gate_q, gclk_b;
    assign clk_b = ~CLK;
    always_latch
        if (!clk_b) gate_q = ~DONE;   // enable: run until DONE, off until the next reset
    assign gclk_b = clk_b & gate_q;

    // ---- binary search, vote counter, CAL, DONE, SR_RST (gated clock) ----
    logic [5:0] bit_q;    // one-hot: the bit under trial
    logic [3:0] n_vote;   // votes taken on this bit, 0..15
    logic [3:0] n_one;    // ones among them, 0..15
    logic       keep;     // at the 16th vote: at least 9 of 16 were 1

    assign keep = (n_one >= 4'd9) | ((n_one == 4'd8) & OUT_I);

    always_ff @(posedge gclk_b or negedge rst_n_i)
        if (!rst_n_i) begin
            TRIM   <= 6'b100000;
            bit_q  <= 6'b100000;
            n_vote <= 4'd0;
            n_one  <= 4'd0;
            CAL    <= 1'b1;
            DONE   <= 1'b0;
            SR_RST <= 1'b1;
        end else begin
            // SR_RST falls at the edge where CMP_EN rises (both take the first stage of the EN
            // synchroniser), so the latch is free at the first clocked rising edge.
            if (en_meta) SR_RST <= 1'b0;
            if (CMP_EN) begin                    // the comparator was clocked: OUT_I is new
                if (CAL) begin
                    if (n_vote == 4'd15) begin   // 16th vote: decide this bit, try the next
                        TRIM   <= (TRIM & ~bit_q) | (keep ? bit_q : 6'b0) | (bit_q >> 1);
                        bit_q  <= bit_q >> 1;
                        n_vote <= 4'd0;
                        n_one  <= 4'd0;
                        if (bit_q[0]) CAL <= 1'b0;   // last bit decided: freeze, inputs to signal
                    end else begin
                        n_vote <= n_vote + 4'd1;
                        n_one  <= n_one + {3'b0, OUT_I};
                    end
                end else begin
                    DONE <= 1'b1;                // first clocked decision on the signal is on OUT
                end
            end
        end

endmodule
