// ============================================================================
// period_tb.sv  --  clock of the model at one code, for the model tests
// ============================================================================

`timescale 1ns / 1ps

module period_tb;

    logic       enable = 1'b0;
    logic [6:0] code;
    logic       clk;
    int         value;

    simrot_model model (
        .enable (enable),
        .code   (code),
        .clk    (clk)
    );

    initial begin
        real enabled, first_rise, rise, fall;

        if (!$value$plusargs("code=%d", value)) $fatal(1, "period_tb: no +code=CODE");
        code = value;
        #100;
        enable  = 1'b1;
        enabled = $realtime;

        // first rise, then the settled period from the second to the third
        @(posedge clk) first_rise = $realtime;
        @(posedge clk) rise = $realtime;
        @(negedge clk) fall = $realtime;
        @(posedge clk);

        $display("first_rise_s = %0.12e", (first_rise - enabled) * 1e-9);
        $display("high_s = %0.12e", (fall - rise) * 1e-9);
        $display("period_s = %0.12e", ($realtime - rise) * 1e-9);
        $display("function_period_s = %0.12e", model.period(value));
        $finish;
    end

endmodule
