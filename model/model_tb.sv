// ============================================================================
// model_tb.sv  --  trim search on the model at one corner
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

    localparam real REF_HALF_NS = 31.25;     // 16 MHz tester clock
    localparam real TIMEOUT_NS  = 3.0e6;     // about five times the search

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic        enable  = 1'b0;
    logic        osc_clk;
    logic [15:0] target;
    logic [6:0]  code;
    logic        done;

    simrot_model model (
        .enable (enable),
        .code   (code),
        .clk    (osc_clk)
    );

    // Ports by name: outputs that the search may gain are left open.
    trim_sar search (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .osc_clk (osc_clk),
        .target  (target),
        .code    (code),
        .done    (done)
    );

    always #(REF_HALF_NS) clk_ref = ~clk_ref;

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    initial begin
        real done_ns;
        int  returned;
        int  nominal;
        int  word;

        if (!$value$plusargs("nominal_code=%d", nominal) || nominal < 0 || nominal > 127)
            $fatal(1, "model_tb: no +nominal_code=CODE from 0 to 127");
        if (!$value$plusargs("target=%d", word) || word <= 0 || word > 16'hffff)
            $fatal(1, "model_tb: no +target=WORD from 1 to 65535");
        target = word;

        #200;
        @(negedge clk_ref) rst_n = 1'b1;
        enable = 1'b1;
        @(negedge clk_ref) start = 1'b1;

        fork : wait_done
            begin
                wait (done === 1'b1);
                disable wait_done;
            end
            begin
                #(TIMEOUT_NS);
                $fatal(1, "model_tb: no done within %0.0f us", TIMEOUT_NS / 1e3);
            end
        join

        // The code is read half a reference cycle after done, as a tester
        // would, because done and the final code change on the same edge.
        done_ns = $realtime;
        @(negedge clk_ref);
        if (done !== 1'b1 || $isunknown(code)) $fatal(1, "model_tb: done fell or the code is unknown");
        returned = code;

        // Every figure below is the model's own, from its functions.
        $display("model_returned_code = %0d", returned);
        $display("model_done_us = %0.3f", done_ns / 1e3);
        $display("model_f0_hz = %0.6f", model.frequency(0));
        $display("model_f127_hz = %0.6f", model.frequency(127));
        $display("model_f_returned_hz = %0.6f", model.frequency(returned));
        $display("model_f_nominal_hz = %0.6f", model.frequency(nominal));
        $display("model_period_nominal_s = %0.12e", model.period(nominal));
        $finish;
    end

endmodule
