// ============================================================================
// trim_sar.sv  --  successive-approximation trim of the clock macro
// ============================================================================

`timescale 1ns / 1ps

module trim_sar #(
    parameter int unsigned COUNT_BITS    = 12,
    parameter int unsigned FRACTION_BITS = 4,
    parameter int unsigned LIMIT_COUNT   = 5     // 0.5 %, the trim tolerance
) (
    input  logic                                clk_ref,
    input  logic                                rst_n,
    input  logic                                start,
    input  logic                                osc_clk,
    // clk_ref cycles in two periods, unsigned with FRACTION_BITS fraction
    // bits, held from start to done
    input  logic [COUNT_BITS+FRACTION_BITS-1:0] target,
    output logic [6:0]                          code,
    output logic                                done,
    output logic                                error
);

    localparam int unsigned FINE_BITS  = COUNT_BITS + FRACTION_BITS;
    localparam int unsigned LIMIT_FINE = LIMIT_COUNT << FRACTION_BITS;

    typedef enum logic [2:0] {IDLE, ALIGN, COUNT, DECIDE, FINAL, DONE} state_t;

    // Oscillator clock synchroniser
    logic [2:0] osc_sync;
    logic       osc_rise;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) osc_sync <= '0;
        else        osc_sync <= {osc_sync[1:0], osc_clk};
    end

    assign osc_rise = osc_sync[1] & ~osc_sync[2];

    // Start synchroniser
    // A restart acts on the rising edge of start, so start is synchronised
    // like the oscillator clock before it reaches the state registers.
    logic [2:0] start_sync;
    logic       start_level;
    logic       start_rise;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) start_sync <= '0;
        else        start_sync <= {start_sync[1:0], start};
    end

    assign start_level = start_sync[1];
    assign start_rise  = start_sync[1] & ~start_sync[2];

    // Search state
    state_t                state;
    logic                  launch;
    logic [6:0]            result;
    logic [6:0]            trial;
    logic [2:0]            bit_index;
    logic [1:0]            edges;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] measured;    // count of the window just ended
    logic [COUNT_BITS-1:0] count_low;   // count of code `result`
    logic [COUNT_BITS-1:0] count_high;  // count of code `result + 1`
    logic                  final_step;
    logic                  failed;
    logic [6:0]            nearest_code;
    logic [COUNT_BITS-1:0] nearest_count;
    logic                  too_fast;

    // whole counts on the target's scale
    function automatic logic [FINE_BITS-1:0] fine(input logic [COUNT_BITS-1:0] value);
        return {value, {FRACTION_BITS{1'b0}}};
    endfunction

    // one subtractor, negated when the count is short
    function automatic logic [FINE_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
        logic signed [FINE_BITS:0] difference;
        difference = $signed({1'b0, fine(value)}) - $signed({1'b0, target});
        return FINE_BITS'((difference < 0) ? -difference : difference);
    endfunction

    // An end code still more than LIMIT_COUNT away means the oscillator lies
    // outside the trim range. Inside the range the end code lands within half
    // a step (0.37 % at code 0) and one count of the target, under the limit.
    // The limit stays in whole counts at every target. At 32.768 kHz half a
    // step and one count come to 4.6 counts, still under the 5 counts
    // (0.51 %), and scaling the limit with the target would need a multiplier.
    function automatic logic out_of_range(input logic [6:0]            value,
                                          input logic [COUNT_BITS-1:0] counted);
        return (value == 7'd0 || value == 7'd127) && distance(counted) > LIMIT_FINE;
    endfunction

    assign too_fast = fine(measured) < target;

    // A search starts on start high in IDLE, or on a rising start in any
    // other state, which abandons the search under way.
    assign launch = (state == IDLE) ? start_level : start_rise;

    // nearest of the two neighbouring codes
    always_comb begin
        nearest_code  = result;
        nearest_count = (trial == result) ? measured : count_low;
        if (trial == result) begin
            if (distance(measured) > distance(count_high)) begin
                nearest_code  = trial + 1'b1;
                nearest_count = count_high;
            end
        end else if (distance(measured) < distance(count_low)) begin
            nearest_code  = trial;
            nearest_count = measured;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            result     <= '0;
            trial      <= '0;
            bit_index  <= '0;
            edges      <= '0;
            count      <= '0;
            measured   <= '0;
            count_low  <= '0;
            count_high <= '0;
            final_step <= 1'b0;
            failed     <= 1'b0;
        end else if (launch) begin
            result     <= '0;
            trial      <= 7'b100_0000;
            bit_index  <= 3'd6;
            final_step <= 1'b0;
            edges      <= '0;
            count      <= '0;
            failed     <= 1'b0;
            state      <= ALIGN;
        end else begin
            case (state)
                // first window starts on an oscillator edge
                ALIGN: begin
                    if (osc_rise) begin
                        count <= '0;
                        edges <= '0;
                        state <= COUNT;
                    end else if (count == '1) begin
                        failed <= 1'b1;
                        state  <= DONE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // reference cycles over two oscillator periods
                // The next window starts on the edge that ends this one. The code
                // changes two reference cycles later, so the periods counted next
                // already run on it. A window that reaches the top of the counter
                // ends the search with error.
                COUNT: begin
                    if (count == '1) begin
                        failed <= 1'b1;
                        state  <= DONE;
                    end else begin
                        count <= count + 1'b1;
                        if (osc_rise) begin
                            if (edges == 2'd1) begin
                                measured <= count + 1'b1;
                                count    <= '0;
                                edges    <= '0;
                                if (final_step) state <= FINAL;
                                else            state <= DECIDE;
                            end else begin
                                edges <= edges + 1'b1;
                            end
                        end
                    end
                end

                // keep the bit while the oscillator is still too fast
                DECIDE: begin
                    if (count != '1) count <= count + 1'b1;
                    if (too_fast) begin
                        result    <= trial;
                        count_low <= measured;
                    end else begin
                        count_high <= measured;
                    end
                    if (bit_index == 3'd0) begin
                        // A plain search stops up to one step away, so the neighbour is measured too.
                        final_step <= 1'b1;
                        if (too_fast) begin
                            if (trial == 7'd127) begin
                                failed <= out_of_range(trial, measured);
                                state  <= DONE;
                            end else begin
                                trial <= trial + 1'b1;
                                state <= COUNT;
                            end
                        end else begin
                            trial <= result;
                            state <= COUNT;
                        end
                    end else begin
                        bit_index <= bit_index - 1'b1;
                        trial     <= (too_fast ? trial : result) | (7'd1 << (bit_index - 1'b1));
                        state     <= COUNT;
                    end
                end

                FINAL: begin
                    result <= nearest_code;
                    failed <= out_of_range(nearest_code, nearest_count);
                    state  <= DONE;
                end

                DONE: if (!start_level) state <= IDLE;

                // IDLE waits for launch
                default: state <= IDLE;
            endcase
        end
    end

    assign code  = (state == DONE || state == IDLE) ? result : trial;
    assign done  = (state == DONE);
    assign error = failed;

endmodule
