// APD bias search

module rx_bias_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        clear,
    input  logic [7:0]  start_code,
    input  logic [9:0]  limit,
    input  logic [8:0]  ceiling,
    input  logic [15:0] step_wait,
    input  logic [23:0] timeout,
    input  logic        reading_done,
    input  logic [8:0]  reading,
    output logic        reading_start,
    output logic [7:0]  bias_code,
    output logic [2:0]  state,
    output logic        waiting,
    output logic        parked,
    output logic        no_limit,
    output logic        timed_out,
    output logic        ceiling_stop
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] READ   = 3'd2;
    localparam logic [2:0] DECIDE = 3'd3;
    localparam logic [2:0] WAIT   = 3'd4;
    localparam logic [2:0] PARK   = 3'd5;

    // Lowest usable start code, so that start minus 4 exists
    localparam logic signed [9:0] CODE_FLOOR = 10'sd4;

    // A start code that already reaches the limit restarts this many codes lower.
    // The second difference grows by 1.4 to 1.8 times a code near the top of the
    // range, so eight codes down it is far below half the limit again.
    localparam logic signed [9:0] RESTART_DROP = 10'sd8;

    // Each code is read four times and the readings are summed, so the difference and the
    // ceiling are compared at four times their register values. The sum quarters the
    // variance that the lpf and comparator noise add to a difference.
    localparam int SUM_SHIFT = 2;
    localparam int SUM_WIDTH = 9 + SUM_SHIFT;

    // The first code follows a jump of up to 255 codes from the code held before the
    // start, about a hundred two-code steps, so it settles for four step waits.
    localparam logic [1:0] FIRST_EXTRA_WAITS = 2'd3;

    // Code register and step plan
    logic signed [9:0] code;
    logic signed [9:0] base;
    logic signed [9:0] leave_code;
    logic              one_code;
    logic              climbing;
    logic              first_difference;
    logic [1:0]        valid;
    logic [15:0]       wait_count;
    logic [1:0]        extra_waits;
    logic [23:0]       elapsed;
    logic [SUM_SHIFT-1:0] readings_taken;
    logic [SUM_WIDTH-1:0] reading_sum;

    // Readings by the low three bits of their code
    logic [SUM_WIDTH-1:0] history [0:7];

    // LIMIT and CEILING as they stood at the start
    logic [9:0]        limit_held;
    logic [8:0]        ceiling_held;

    logic signed [SUM_WIDTH+2:0] difference;
    logic signed [SUM_WIDTH+2:0] limit_wide;
    logic signed [9:0]  next_code;
    logic signed [9:0]  start_wide;
    logic               at_ceiling;
    logic               reaches_limit;
    logic               reaches_half;

    // Form x(c) - 2 x(c-2) + x(c-4)
    logic [2:0] slot_now;
    logic [2:0] slot_two;
    logic [2:0] slot_four;

    assign slot_now   = code[2:0];
    assign slot_two   = slot_now - 3'd2;
    assign slot_four  = slot_now - 3'd4;
    assign difference = $signed({3'b000, history[slot_now]})
                      - $signed({2'b00, history[slot_two], 1'b0})
                      + $signed({3'b000, history[slot_four]});

    assign limit_wide    = $signed({2'b00, limit_held, {SUM_SHIFT{1'b0}}});
    assign reaches_limit = difference >= limit_wide;
    assign reaches_half  = (difference <<< 1) >= limit_wide;
    assign at_ceiling    = history[slot_now] >= {ceiling_held, {SUM_SHIFT{1'b0}}};
    assign start_wide    = ($signed({2'b00, start_code}) < CODE_FLOOR) ? CODE_FLOOR
                                                                        : $signed({2'b00, start_code});

    // Step down by steps codes, no lower than code 0
    function automatic logic signed [9:0] lower(input logic signed [9:0] value, input logic signed [9:0] steps);
        return value >= steps ? value - steps : 10'sd0;
    endfunction

    // Choose the next code of the climb
    always_comb begin
        if (!one_code || !climbing && code == leave_code - 10'sd3) next_code = code + 10'sd2;
        else next_code = code + 10'sd1;
    end

    assign bias_code = code[7:0];
    assign waiting   = state == WAIT;
    assign parked    = state == PARK;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state            <= IDLE;
            code             <= 10'sd0;
            base             <= 10'sd0;
            leave_code       <= 10'sd0;
            one_code         <= 1'b0;
            climbing         <= 1'b0;
            first_difference <= 1'b0;
            limit_held       <= 10'd0;
            ceiling_held     <= 9'd0;
            valid            <= 2'd0;
            wait_count       <= 16'd0;
            extra_waits      <= 2'd0;
            elapsed          <= 24'd0;
            reading_start    <= 1'b0;
            no_limit         <= 1'b0;
            timed_out        <= 1'b0;
            ceiling_stop     <= 1'b0;
            readings_taken   <= '0;
            reading_sum      <= '0;
            for (int i = 0; i < 8; i++) history[i] <= '0;
        end else begin
            reading_start <= 1'b0;

            // Begin at start minus 4 so that the start code has its own difference
            if (start) begin
                state            <= SETTLE;
                base             <= start_wide;
                code             <= start_wide - 10'sd4;
                one_code         <= 1'b0;
                climbing         <= 1'b0;
                first_difference <= 1'b1;
                limit_held       <= limit;
                ceiling_held     <= ceiling;
                valid            <= 2'd0;
                wait_count       <= 16'd0;
                extra_waits      <= FIRST_EXTRA_WAITS;
                readings_taken   <= '0;
                reading_sum      <= '0;
                elapsed          <= 24'd0;
                no_limit         <= 1'b0;
                timed_out        <= 1'b0;
                ceiling_stop     <= 1'b0;

            // Stop where the search is, for forced mode, and clear the flags for a new training
            end else if (abort || clear) begin
                state        <= IDLE;
                ceiling_stop <= 1'b0;
                if (clear) begin
                    no_limit  <= 1'b0;
                    timed_out <= 1'b0;
                end
            end else if (state == SETTLE || state == READ || state == DECIDE) begin
                elapsed <= elapsed + 24'd1;

                // Park on the time-out
                if (elapsed >= timeout) begin
                    state     <= PARK;
                    code      <= $signed({2'b00, start_code});
                    timed_out <= 1'b1;
                end else begin
                    case (state)
                        SETTLE: begin
                            wait_count <= wait_count + 16'd1;
                            if (wait_count >= step_wait) begin
                                wait_count <= 16'd0;
                                if (extra_waits != 2'd0) begin
                                    extra_waits <= extra_waits - 2'd1;
                                end else begin
                                    reading_start <= 1'b1;
                                    state         <= READ;
                                end
                            end
                        end

                        // Sum four readings
                        READ: begin
                            if (reading_done && readings_taken != '1) begin
                                reading_sum    <= reading_sum + SUM_WIDTH'(reading);
                                readings_taken <= readings_taken + 1'b1;
                                reading_start  <= 1'b1;
                            end else if (reading_done) begin
                                history[code[2:0]] <= reading_sum + SUM_WIDTH'(reading);
                                reading_sum        <= '0;
                                readings_taken     <= '0;
                                state              <= DECIDE;
                            end
                        end

                        default: begin
                            state <= SETTLE;

                            // Restart lower from a ceiling, or from a limit at the start code, met
                            // before the search has climbed from its start. Near saturation the
                            // difference falls and turns negative, so a start above the limit can
                            // show a small difference and only a restart lower finds the limit.
                            if (first_difference && (at_ceiling || !one_code && valid == 2'd2 && reaches_limit)) begin
                                if (base - RESTART_DROP >= CODE_FLOOR) begin
                                    base     <= base - RESTART_DROP;
                                    code     <= base - RESTART_DROP - 10'sd4;
                                    valid    <= 2'd0;
                                    one_code <= 1'b0;
                                    climbing <= 1'b0;

                                // Wait at the floor, on the code below that read under the ceiling
                                end else begin
                                    state        <= WAIT;
                                    ceiling_stop <= at_ceiling;
                                    if (at_ceiling && one_code) code <= lower(code, 10'sd1);
                                    else if (at_ceiling && valid != 2'd0) code <= lower(code, 10'sd2);
                                end

                            // Step down from the ceiling in one-code steps
                            end else if (at_ceiling && one_code) begin
                                state        <= WAIT;
                                ceiling_stop <= 1'b1;
                                code         <= lower(code, 10'sd1);

                            // Collect start minus 4 and start minus 2
                            end else if (!one_code && valid != 2'd2) begin
                                valid <= valid + 2'd1;
                                code  <= code + 10'sd2;

                            // Leave two-code steps at half the limit or at the ceiling.
                            // The code below a two-code step was never read, so the step
                            // down from the ceiling waits for the one-code climb.
                            end else if (!one_code && (at_ceiling || reaches_half)) begin
                                one_code   <= 1'b1;
                                leave_code <= code;
                                code       <= lower(code, 10'sd3);

                            // Stop at the first code that reaches the limit
                            end else if (climbing && reaches_limit) begin
                                state <= WAIT;

                            // Park past the top of the range on the highest code read, which
                            // read under the ceiling, so the lane keeps its highest usable gain
                            end else if (next_code > 10'sd255) begin
                                state    <= PARK;
                                no_limit <= 1'b1;

                            end else begin
                                if (next_code >= base) first_difference <= 1'b0;
                                if (one_code && code == leave_code - 10'sd1) climbing <= 1'b1;
                                code <= next_code;
                            end
                        end
                    endcase
                end
            end
        end
    end

endmodule
