`timescale 1ns/100ps
// ristrim_cal: start-up calibration, binary search with a 16-vote majority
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

    // ---- SR latch free with the comparator's first clock; on the ungated clock ----
    always_ff @(negedge CLK or negedge rst_n_i)
        if (!rst_n_i)     SR_RST <= 1'b1;
        else if (en_meta) SR_RST <= 1'b0;

    // ---- clock gate of the search registers (falling-edge, glitch-free) ----
    logic clk_b, gate_q, gclk_b;
    assign clk_b = ~CLK;
    always_latch
        if (!clk_b) gate_q = ~DONE;   // enable: run until DONE, off until the next reset
    assign gclk_b = clk_b & gate_q;

    // ---- binary search, vote counter, CAL, DONE (gated clock) ----
    logic [5:0] bit_q;    // one-hot: the bit under trial
    logic [3:0] n_vote;   // votes counted on this bit, 0..15
    logic [3:0] n_one;    // ones among them, 0..15
    logic       vote_q;   // OUT_I at this edge: the only flop that reads it
    logic       vote_v;   // vote_q is a decision of the code under trial
    logic       fresh_q;  // TRIM or CAL changed: the next decision comes too soon
    logic       last;     // this edge counts the 16th vote of a bit
    logic       keep;     // at the 16th vote: at least 9 of 16 were 1

    assign last = CAL & vote_v & (n_vote == 4'd15);
    assign keep = (n_one >= 4'd9) | ((n_one == 4'd8) & vote_q);

    always_ff @(posedge gclk_b or negedge rst_n_i)
        if (!rst_n_i) begin
            TRIM   <= 6'b100000;
            bit_q  <= 6'b100000;
            n_vote <= 4'd0;
            n_one  <= 4'd0;
            CAL    <= 1'b1;
            DONE   <= 1'b0;
            vote_q <= 1'b0;
            vote_v <= 1'b0;
            fresh_q <= 1'b0;
        end else begin
            // the vote: one flop samples OUT_I; dropped if taken before a code change, or
            // within a period after one (TRIM and CAL are given a whole period to settle)
            vote_q <= OUT_I;
            vote_v <= CMP_EN & CAL & ~last & ~fresh_q;
            fresh_q <= last | (fresh_q & ~CMP_EN);
            // the search counts the vote registered one edge earlier
            if (CAL & vote_v) begin
                if (last) begin                  // 16th vote: decide this bit, try the next
                    TRIM   <= (TRIM & ~bit_q) | (keep ? bit_q : 6'b0) | (bit_q >> 1);
                    bit_q  <= bit_q >> 1;
                    n_vote <= 4'd0;
                    n_one  <= 4'd0;
                    if (bit_q[0]) CAL <= 1'b0;   // last bit decided: freeze, inputs to signal
                end else begin
                    n_vote <= n_vote + 4'd1;
                    n_one  <= n_one + {3'b0, vote_q};
                end
            end
            // first decision on the signal a whole period after CAL fell is on OUT
            if (CMP_EN & ~CAL & ~fresh_q) DONE <= 1'b1;
        end

endmodule
