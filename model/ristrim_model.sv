`timescale 1ns/1ps
// ristrim_model: the channel at its pins, real-number comparator around rtl/ristrim_cal.sv
module ristrim_model (
    input  real        VIN,    // differential input at the pins, V (INP - INN)
    input  real        VCM,    // common mode, V (carried, not in the equations)
    input  logic       CLK, EN, RST_N,
    output logic       OUT, DONE,
    output logic [5:0] TRIM );

    // ---- parameters (plusargs; typical figures as defaults) ----
    real    offset_mv = 0.0;     // trip at code 32, signal path
    real    w0_mv = 0.93,  w1_mv = 1.86,  w2_mv = 3.72;    // bit weights:
    real    w3_mv = 7.44,  w4_mv = 14.88, w5_mv = 29.76;   // one step x 2^i
    real    gap_mv    = 0.0;     // calibration trip minus signal trip
    real    noise_uv  = 178.0;   // input-referred rms a decision
    real    delay_ns  = 0.976;   // CLK rising to OUT
    integer seed      = 1;       // noise generator's state

    initial begin
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("w0_mv=%f", w0_mv));
        void'($value$plusargs("w1_mv=%f", w1_mv));
        void'($value$plusargs("w2_mv=%f", w2_mv));
        void'($value$plusargs("w3_mv=%f", w3_mv));
        void'($value$plusargs("w4_mv=%f", w4_mv));
        void'($value$plusargs("w5_mv=%f", w5_mv));
        void'($value$plusargs("gap_mv=%f", gap_mv));
        void'($value$plusargs("noise_uv=%f", noise_uv));
        void'($value$plusargs("delay_ns=%f", delay_ns));
        void'($value$plusargs("seed=%d", seed));
    end

    // ---- calibration logic ----
    logic CAL, CMP_EN, SR_RST;

    ristrim_cal u_cal (.CLK, .RST_N, .EN, .OUT_I(OUT), .DONE, .TRIM, .CAL, .CMP_EN, .SR_RST);

    // ---- trip point, mV: offset at code 32, weights about it ----
    function automatic real trip(input logic [5:0] c);
        trip = offset_mv + w0_mv * c[0] + w1_mv * c[1] + w2_mv * c[2] + w3_mv * c[3]
                         + w4_mv * c[4] + w5_mv * (int'(c[5]) - 1);   // b(32) = 100000
    endfunction

    // ---- noise: Box-Muller on the seeded generator ----
    function automatic real gauss();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;   // (0, 1)
        u2 = $unsigned($random(seed)) / 4294967296.0;          // [0, 1)
        gauss = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ---- comparator at each clocked rising edge; SR latch ----
    task automatic set_latch(input logic q);
        #(delay_ns) if (SR_RST === 1'b0) OUT = q;   // OUTP sets, OUTN clears
    endtask

    real  v_eff, n, t_mv;
    logic d;

    always @(posedge CLK)
        if (CMP_EN === 1'b1) begin
            v_eff = CAL ? -gap_mv : VIN * 1e3;     // calibration: inputs at VCM
            t_mv  = trip(TRIM);                   // trip at this code
            n     = noise_uv * 1e-3 * gauss();    // noise of this decision
            d     = (v_eff - t_mv + n) > 0.0;     // the decision
            fork set_latch(d); join_none           // OUT delay_ns later
        end

    always @(SR_RST)
        if (SR_RST !== 1'b0) OUT = 1'b0;           // SR_RST clears at once

endmodule
