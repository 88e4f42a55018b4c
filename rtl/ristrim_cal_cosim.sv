`timescale 1ns/100ps
// ristrim_cal_cosim: ristrim_cal for ngspice's d_cosim (Icarus, simulation="ivlng"), one input
// vector and one output vector. Both are ascending, so index 0 is the first node in the d_cosim
// instance's bracket:
//   din  = [CLK RST_N EN OUT_I]
//   dout = [DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL CMP_EN SR_RST]
// The logic has no delays: give the d_cosim model delay=10p (its default output delay is 1 ns)
// and the bridges delays of tens of ps. The time precision is 100 ps: Icarus's shim reports a
// "time reversal" error whenever ngspice backs up a rejected step by more than one precision
// tick after VVP has advanced, and at 1 ps that happened in 4 of 24 channel runs (2.4 ps back);
// the logic has no delays, so its function does not depend on the precision.
// Build: iverilog -g2012 -o build/rtl/ristrim_cal_cosim.vvp rtl/ristrim_cal.sv rtl/ristrim_cal_cosim.sv
/* verilator lint_off ASCRANGE */
module ristrim_cal_cosim (
    input  wire [0:3] din,
    output wire [0:9] dout
);
    wire       done, cal, cmp_en, sr_rst;
    wire [5:0] trim;

    ristrim_cal u_cal (
        .CLK    (din[0]),
        .RST_N  (din[1]),
        .EN     (din[2]),
        .OUT_I  (din[3]),
        .DONE   (done),
        .TRIM   (trim),
        .CAL    (cal),
        .CMP_EN (cmp_en),
        .SR_RST (sr_rst)
    );

    assign dout = {done, trim[5], trim[4], trim[3], trim[2], trim[1], trim[0], cal, cmp_en, sr_rst};
endmodule
/* verilator lint_on ASCRANGE */
