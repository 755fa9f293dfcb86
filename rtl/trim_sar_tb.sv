// ============================================================================
// trim_sar_tb.sv  --  self-checking bench of the trim search
// ============================================================================

`timescale 1ns / 1ps

module trim_sar_tb;

    // ------------------------------------------------------------------------
    // Limits
    // ------------------------------------------------------------------------

    localparam real REF_HALF_NS  = 31.25;      // 16 MHz tester clock
    localparam real FINE_COUNTS  = 16.0;       // target steps in one count, 4 fraction bits
    localparam real LIMIT_COUNTS = 5.0;        // LIMIT_COUNT of trim_sar
    localparam int  WINDOW_LIMIT = 4096;       // reference cycles of the full counter
    localparam int  SEARCH_LIMIT = 10 * WINDOW_LIMIT + 64;   // alignment and nine windows
    localparam real BENCH_LIMIT  = 8.0 * SEARCH_LIMIT * 2.0 * REF_HALF_NS;

    typedef enum {TRIM, TOO_FAST, TOO_SLOW} outcome_t;
    typedef enum {RUN, STUCK_LOW, STUCK_HIGH} source_t;

    // ------------------------------------------------------------------------
    // Design and model
    // ------------------------------------------------------------------------

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        start   = 1'b0;
    logic        enable  = 1'b0;
    source_t     source  = RUN;
    logic        osc_model;
    logic        osc_clk;
    logic [15:0] target;
    logic [6:0]  code;
    logic        done;
    logic        error;

    simrot_model model (
        .enable (enable),
        .code   (code),
        .clk    (osc_model)
    );

    assign osc_clk = (source == RUN) ? osc_model : (source == STUCK_HIGH);

    trim_sar dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .osc_clk (osc_clk),
        .target  (target),
        .code    (code),
        .done    (done),
        .error   (error)
    );

    // The clock starts at 100 ns, so the first reset check sees no edge.
    initial begin
        #100;
        forever #(REF_HALF_NS) clk_ref = ~clk_ref;
    end

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    string    case_name       = "unnamed";
    outcome_t expected        = TRIM;
    real      target_hz;
    real      count_hz;
    real      limit_hz;
    int       failures        = 0;
    int       unknown_outputs = 0;
    int       done_rises      = 0;
    int       nearest         = 0;
    int       first_code      = -1;

    always @(posedge done) if (done === 1'b1) done_rises++;

    function automatic real miss(input int value);
        real hertz = model.frequency(value) - target_hz;
        return (hertz < 0.0) ? -hertz : hertz;
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1e3, what);
        end
    endtask

    task automatic report();
        $display("returned code %0d, nearest by the model %0d", first_code, nearest);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

    task automatic hold(input int cycles);
        repeat (cycles) @(negedge clk_ref);
    endtask

    // ------------------------------------------------------------------------
    // Reset checks
    // ------------------------------------------------------------------------

    task automatic count_unknown(input string label);
        int found = 0;
        for (int k = 0; k < 7; k++) if ($isunknown(code[k])) found++;
        if ($isunknown(done))  found++;
        if ($isunknown(error)) found++;
        if (found > 0) $display("UNKNOWN %s: %0d outputs after %s", case_name, found, label);
        unknown_outputs += found;
    endtask

    task automatic check_idle(input string label);
        check(code === 7'd0 && done === 1'b0 && error === 1'b0,
              $sformatf("%s: code %b, done %b, error %b, expected idle zeros", label, code, done, error));
    endtask

    task automatic pulse_reset(input string label);
        @(negedge clk_ref);
        rst_n = 1'b0;
        start = 1'b0;
        #1;
        count_unknown(label);
        check_idle(label);
        hold(4);
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    task automatic wait_done(input int limit, output bit finished);
        int cycles = 0;
        while (done !== 1'b1 && cycles < limit) begin
            @(negedge clk_ref);
            cycles++;
        end
        finished = (done === 1'b1);
    endtask

    // The trial code steps once for each bit decided.
    task automatic wait_steps(input int steps, output bit reached);
        logic [6:0] last   = code;
        int         seen   = 0;
        int         cycles = 0;
        while (seen < steps && cycles < SEARCH_LIMIT && done !== 1'b1) begin
            @(negedge clk_ref);
            cycles++;
            if (code !== last) begin
                seen++;
                last = code;
            end
        end
        reached = (seen == steps);
    endtask

    task automatic begin_search(input string label);
        @(negedge clk_ref);
        start = 1'b1;
        hold(4);
        check(done === 1'b0 && error === 1'b0 && code === 7'b100_0000,
              $sformatf("%s: done %b, error %b, code %0d after start, expected 0, 0, 64",
                        label, done, error, code));
    endtask

    // A code counts as nearest when it misses the target by at most one
    // count more than the model's nearest code. The final step compares two
    // windows that share an edge, so their quantisation errors together stay
    // under one count and either code can win when the misses differ by less.
    task automatic check_result(input string label);
        check(!$isunknown(code), $sformatf("%s: code %b unknown at done", label, code));
        if ($isunknown(code)) return;
        case (expected)
            TRIM: begin
                check(error === 1'b0, $sformatf("%s: error %b at code %0d", label, error, code));
                check(miss(code) <= miss(nearest) + count_hz,
                      $sformatf("%s: code %0d misses %0.3f kHz by %0.1f Hz, code %0d by %0.1f Hz",
                                label, code, target_hz / 1e3, miss(code), nearest, miss(nearest)));
            end
            TOO_FAST: check(error === 1'b1 && code === 7'd127,
                            $sformatf("%s: code %0d, error %b, expected 127 with error", label, code, error));
            TOO_SLOW: check(error === 1'b1 && code === 7'd0,
                            $sformatf("%s: code %0d, error %b, expected 0 with error", label, code, error));
        endcase
    endtask

    // start is held until done, as on the tester, and a restart drops it for
    // one cycle after some bits are decided.
    task automatic run_search(input string label, input int restart_after);
        int rises_at_start = done_rises;
        bit finished;
        bit reached;

        begin_search(label);
        if (restart_after > 0) begin
            wait_steps(restart_after, reached);
            check(reached && done === 1'b0,
                  $sformatf("%s: fewer than %0d steps before done", label, restart_after));
            @(negedge clk_ref);
            start = 1'b0;
            @(negedge clk_ref);
            start = 1'b1;
            hold(4);
            check(code === 7'b100_0000 && done === 1'b0,
                  $sformatf("%s: code %0d, done %b after the restart, expected 64, 0", label, code, done));
        end

        wait_done(SEARCH_LIMIT, finished);
        check(finished, $sformatf("%s: no done within %0d cycles", label, SEARCH_LIMIT));
        if (finished) check_result(label);
        if (first_code < 0 && finished) first_code = code;

        hold(64);
        check(done === 1'b1, $sformatf("%s: done fell while start was high", label));
        start = 1'b0;
        hold(4);
        check(done === 1'b0, $sformatf("%s: done still high after start fell", label));
        hold(64);
        check(done_rises - rises_at_start == 1,
              $sformatf("%s: done rose %0d times, expected once", label, done_rises - rises_at_start));
    endtask

    // ------------------------------------------------------------------------
    // Oscillator faults
    // ------------------------------------------------------------------------

    // Switching back to a high model clock makes a false rising edge. It must
    // leave the synchroniser before the next start, or it opens a window.
    task automatic restore_clock();
        source = RUN;
        hold(8);
    endtask

    // A search without a usable clock ends with done and error, and error
    // stays after start falls.
    task automatic end_with_error(input string label, input int rises_at_start);
        bit finished;

        wait_done(WINDOW_LIMIT + 8, finished);
        check(finished && error === 1'b1,
              $sformatf("%s: done %b, error %b after %0d cycles, expected both", label, done, error,
                        WINDOW_LIMIT + 8));
        wait_done(SEARCH_LIMIT, finished);
        start = 1'b0;
        hold(4);
        check(done === 1'b0 && error === 1'b1,
              $sformatf("%s: done %b, error %b after start fell, expected 0, 1", label, done, error));
        check(done_rises - rises_at_start == 1,
              $sformatf("%s: done rose %0d times, expected once", label, done_rises - rises_at_start));
        restore_clock();
    endtask

    // A dead clock is detected by the counter of the aligning window.
    task automatic dead_clock(input source_t level, input string label);
        int rises_at_start;

        source = level;
        hold(8);
        rises_at_start = done_rises;
        begin_search(label);
        end_with_error(label, rises_at_start);
    endtask

    // A clock that dies while a window is counted hits the counter's top.
    task automatic clock_stops(input string label);
        int rises_at_start = done_rises;
        bit reached;

        begin_search(label);
        wait_steps(3, reached);
        check(reached, $sformatf("%s: fewer than 3 steps before done", label));
        source = STUCK_LOW;
        end_with_error(label, rises_at_start);
    endtask

    task automatic reset_in_search(input string label);
        bit reached;
        int rises_at_start;

        begin_search(label);
        wait_steps(3, reached);
        check(reached, $sformatf("%s: fewer than 3 steps before done", label));
        rises_at_start = done_rises;
        pulse_reset(label);
        hold(2 * WINDOW_LIMIT);
        check_idle({label, ", two windows later"});
        check(done_rises == rises_at_start, $sformatf("%s: done rose with no start", label));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        string outcome;
        int    word;

        void'($value$plusargs("case=%s", case_name));
        if (!$value$plusargs("expect=%s", outcome)) outcome = "missing";
        if      (outcome == "trim")     expected = TRIM;
        else if (outcome == "too_fast") expected = TOO_FAST;
        else if (outcome == "too_slow") expected = TOO_SLOW;
        else check(1'b0, $sformatf("+expect=%s, expected trim, too_fast or too_slow", outcome));

        // One count is f^2 / 32 MHz, 32 Hz at 32.000 kHz and 33.55 Hz at 32.768 kHz.
        if (!$value$plusargs("target=%d", word) || word <= 0 || word > 16'hffff)
            $fatal(1, "trim_sar_tb: no +target=WORD from 1 to 65535");
        target    = word;
        target_hz = FINE_COUNTS / (REF_HALF_NS * 1e-9 * word);
        count_hz  = target_hz * FINE_COUNTS / word;
        limit_hz  = LIMIT_COUNTS * count_hz;
        $display("target %0d, %0.4f counts, %0.3f kHz", word, word / FINE_COUNTS, target_hz / 1e3);

        #1;
        rst_n = 1'b0;
        #9;
        count_unknown("reset before the first clock edge");
        check_idle("reset before the first clock edge");

        // nearest code by the model
        for (int k = 1; k < 128; k++) if (miss(k) < miss(nearest)) nearest = k;
        $display("model: %0.3f kHz at code 0, %0.3f kHz at code 127, nearest code %0d at %0.3f kHz",
                 model.frequency(0) / 1e3, model.frequency(127) / 1e3, nearest,
                 model.frequency(nearest) / 1e3);
        if (expected == TOO_FAST)
            check(model.frequency(127) > target_hz + limit_hz + count_hz, "case is not too fast at code 127");
        if (expected == TOO_SLOW)
            check(model.frequency(0) < target_hz - limit_hz - count_hz, "case is not too slow at code 0");

        #1000;
        @(negedge clk_ref);
        rst_n  = 1'b1;
        enable = 1'b1;
        hold(16);

        run_search("first search", 0);
        run_search("restart", 3);
        dead_clock(STUCK_LOW, "clock stuck low");
        run_search("search after an error", 0);
        dead_clock(STUCK_HIGH, "clock stuck high");
        pulse_reset("reset with error high");
        reset_in_search("reset in mid-search");
        run_search("search after a reset", 0);
        clock_stops("clock stops mid-search");

        report();
        $finish;
    end

    // Every wait above is bounded, so this only ends a run that hangs for
    // some other reason.
    initial begin
        #(BENCH_LIMIT);
        check(1'b0, "bench time-out");
        report();
        $finish;
    end

endmodule
