// ============================================================================
// model_transfer.sv  --  model frequency at every trim code
// ============================================================================

`timescale 1ns / 1ps

module model_transfer;

    logic       enable = 1'b0;
    logic [6:0] code   = '0;
    logic       clk;

    simrot_model model (.enable(enable), .code(code), .clk(clk));

    initial begin
        #1;
        for (int k = 0; k < 128; k++)
            $display("code %0d frequency_hz %.6e period_s %.9e", k, model.frequency(k), model.period(k));
        $finish;
    end

endmodule
