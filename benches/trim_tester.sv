// ============================================================================
// trim_tester.sv  --  16 MHz tester clock around the trim search
// ============================================================================

`timescale 1ns / 1ps

module trim_tester (
    input  logic       osc_clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [6:0] code,
    output logic       done
);

    logic clk_ref = 1'b0;

    always #31.25 clk_ref = ~clk_ref;

    trim_sar search (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .osc_clk (osc_clk),
        .code    (code),
        .done    (done)
    );

endmodule
