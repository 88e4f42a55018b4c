`timescale 1ns/100ps
// ristrim_cal_cosim: ristrim_cal for d_cosim, din = [CLK RST_N EN OUT_I],
// dout = [DONE TRIM5..TRIM0 CAL CMP_EN SR_RST]; 100 ps precision (1 ps gave time reversals)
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
