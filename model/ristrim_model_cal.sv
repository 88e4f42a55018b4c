`timescale 1ns/1ps
// ristrim_model_cal: one calibration of the model, as the channel bench runs it
module ristrim_model_cal;

    real        VIN = 0.0, VCM = 1.0;
    logic       CLK = 1'b0, EN = 1'b1, RST_N = 1'b0;
    logic       OUT, DONE;
    logic [5:0] TRIM;

    ristrim_model m (.VIN, .VCM, .CLK, .EN, .RST_N, .OUT, .DONE, .TRIM);

    // 200 MHz: rising edges at 2.5 + 5k ns, falling at 5k ns
    always #2.5 CLK = ~CLK;

    real vin_mv = 0.0;
    int  cycles = 0;

    initial begin
        void'($value$plusargs("vin_mv=%f", vin_mv));
        VIN = vin_mv * 1e-3;
        #11 RST_N = 1'b1;                            // released between a falling and a rising edge
        while (DONE !== 1'b1) begin
            @(negedge CLK); cycles++;
            #0.1;                                    // after the logic's update
            if (cycles >= 200 && DONE !== 1'b1)
                $fatal(1, "DONE did not rise within 200 cycles of reset release");
        end
        $display("model_code = %0d", TRIM);
        $display("model_cycles = %0d", cycles);
        $display("model_residual_mv = %.4f", m.trip(TRIM));
        $finish(0);
    end

endmodule
