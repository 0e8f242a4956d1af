// CTLE zero selection on PRBS

module rx_ctle #(
    parameter int SETTLE_WORDS  = 12,
    parameter int SCOUT_WORDS   = 32,
    parameter int COUNT_WORDS   = 512,
    parameter int BACKOFF_CODES = 8,
    parameter int OFFSET_TRIMS  = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [1:0]  written_code,
    input  logic [5:0]  trained_trim,
    input  logic [7:0]  held_code,
    input  logic [15:0] step_wait,
    input  logic [31:0] error_bits,
    input  logic        checker_locked,
    output logic [7:0]  bias_code,
    output logic [1:0]  ctle_code,
    output logic [5:0]  trim_code,
    output logic [31:0] errors,
    output logic [1:0]  result,
    output logic        unmeasured,
    output logic        busy,
    output logic        done
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] COUNT  = 3'd2;
    localparam logic [2:0] DECIDE = 3'd3;
    localparam logic [2:0] HOLD   = 3'd5;
    localparam logic [2:0] RELOCK = 3'd6;

    localparam logic [1:0] SCOUT = 2'd0;
    localparam logic [1:0] UPPER = 2'd1;
    localparam logic [1:0] LOWER = 2'd2;

    localparam logic signed [7:0] OFFSET = 8'(OFFSET_TRIMS);

    logic [2:0]        state;
    logic [1:0]        phase;
    logic [15:0]       hold_count;
    logic [9:0]        count;
    logic [9:0]        count_last;
    logic              failed;
    logic              checker_seen;
    logic              scout_low;
    logic [15:0]       tally;
    logic signed [7:0] trim;
    logic signed [7:0] start_trim;
    logic signed [7:0] next_trim;
    logic signed [7:0] high_trim;
    logic signed [7:0] low_trim;
    logic signed [7:0] start_high;

    // Slicer A decides the even bits of the word
    logic [15:0] even_errors;
    logic [4:0]  word_errors;
    for (genvar i = 0; i < 16; i++) begin : even
        assign even_errors[i] = error_bits[2 * i];
    end
    always_comb begin
        word_errors = 5'd0;
        for (int i = 0; i < 16; i++) word_errors = word_errors + 5'(even_errors[i]);
    end

    assign trim_code = trim[5:0];

    // The two count trims, half the trim range either side of the trained trim, within the range
    assign high_trim  = start_trim + OFFSET > 8'sd31 ? 8'sd31 : start_trim + OFFSET;
    assign low_trim   = start_trim - OFFSET < -8'sd32 ? -8'sd32 : start_trim - OFFSET;
    assign start_high = 8'($signed(trained_trim)) + OFFSET > 8'sd31 ? 8'sd31 : 8'($signed(trained_trim)) + OFFSET;

    // A scout count is short and fails on one error; a code's count is long and sums its errors
    assign count_last = phase == SCOUT ? 10'(SCOUT_WORDS - 1) : 10'(COUNT_WORDS - 1);

    // Every code saturated, so the written code is kept without a measurement
    assign unmeasured = errors == 32'hFFFF_FFFF;

    // Take the least boost whose count is at most twice the fewest and eight errors more. The
    // counts run at a bias that the step lowers until the written code makes errors, where the
    // APD's shot noise, which passes the boost as the signal does, is smaller than at the
    // searched bias; so a code of more boost is taken only where it counts clearly fewer errors.
    // Half again the fewest and four more let a count's own spread pick more boost on some
    // seeds at slow, where that code needs 1.1 dB more light.
    // A saturated count (255, or a count that lost the checker's lock) is never taken.
    logic [7:0]  fewest;
    logic [9:0]  near;
    always_comb begin
        fewest = errors[7:0];
        for (int k = 1; k < 4; k++)
            if (errors[8 * k +: 8] < fewest) fewest = errors[8 * k +: 8];
        near = 10'(fewest) + 10'(fewest) + 10'd8;
        result = 2'd3;
        for (int k = 3; k >= 0; k--)
            if (errors[8 * k +: 8] != 8'hFF && 10'(errors[8 * k +: 8]) <= near) result = 2'(k);
        if (unmeasured) result = written_code;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state      <= IDLE;
            phase      <= SCOUT;
            count      <= 10'd0;
            failed     <= 1'b0;
            checker_seen <= 1'b0;
            scout_low  <= 1'b0;
            tally      <= 16'd0;
            trim       <= 8'sd0;
            start_trim <= 8'sd0;
            next_trim  <= 8'sd0;
            ctle_code  <= 2'd0;
            errors     <= 32'd0;
            busy       <= 1'b0;
            done       <= 1'b0;
            hold_count <= 16'd0;
            bias_code  <= 8'd0;
        end else begin
            done <= 1'b0;
            // Note a lock while data runs, not one left over into the bias wait
            if (state != IDLE && state != HOLD && checker_locked) checker_seen <= 1'b1;

            if (abort) begin
                state <= IDLE;
                busy  <= 1'b0;

            // Start again from any state, at the held code
            end else if (start) begin
                bias_code    <= held_code;
                busy         <= 1'b1;
                ctle_code    <= written_code;
                errors       <= 32'd0;
                checker_seen <= 1'b0;
                phase        <= SCOUT;
                scout_low    <= 1'b0;
                start_trim   <= 8'($signed(trained_trim));
                trim         <= 8'($signed(trained_trim));
                next_trim    <= start_high;
                count        <= 10'd0;
                hold_count   <= 16'd0;
                state        <= HOLD;
            end else case (state)
                // Follow the held code, so that the lane's bias does not move when the
                // training state hands the bias to this step
                IDLE: bias_code <= held_code;

                // Let the code or trim reach the checker and the checker relock
                SETTLE: begin
                    count <= count + 10'd1;
                    if (count >= 10'(SETTLE_WORDS - 1)) begin
                        count  <= 10'd0;
                        failed <= 1'b0;
                        tally  <= 16'd0;
                        state  <= COUNT;
                    end
                end

                // Count words, not time, and errors only while the checker is locked. A word
                // without lock saturates the count, since the checker drops its lock only on a
                // word half wrong and cannot lock on wrong data.
                COUNT: begin
                    if (!checker_locked) begin
                        failed <= 1'b1;
                        tally  <= 16'hFFE0;
                    end else begin
                        if (word_errors != 5'd0) failed <= 1'b1;
                        if (tally < 16'hFFE0) tally <= tally + 16'(word_errors);
                    end
                    count <= count + 10'd1;
                    if (count >= count_last) state <= DECIDE;
                end

                // Lower the bias while the written code counts no error at either trim, so that
                // the codes are compared where the eye no longer fills the trim range; then
                // count each code's errors at the upper trim and at the lower one
                DECIDE: begin
                    count <= 10'd0;
                    trim  <= start_trim;
                    state <= RELOCK;
                    case (phase)
                        SCOUT: begin
                            // End at once with every code saturated when the checker has not
                            // locked since the start, at the held code where the eye is widest
                            if (!checker_seen) begin
                                errors <= 32'hFFFF_FFFF;
                                state  <= IDLE;
                                busy   <= 1'b0;
                                done   <= 1'b1;
                            end else if (failed || scout_low && bias_code < 8'(BACKOFF_CODES)) begin
                                phase     <= UPPER;
                                ctle_code <= 2'd0;
                                next_trim <= high_trim;
                            end else if (!scout_low) begin
                                scout_low <= 1'b1;
                                next_trim <= low_trim;
                            end else begin
                                scout_low  <= 1'b0;
                                bias_code  <= bias_code - 8'(BACKOFF_CODES);
                                next_trim  <= high_trim;
                                hold_count <= 16'd0;
                                state      <= HOLD;
                            end
                        end
                        UPPER: begin
                            errors[8 * ctle_code +: 8] <= tally > 16'd255 ? 8'd255 : tally[7:0];
                            phase     <= LOWER;
                            next_trim <= low_trim;
                        end
                        // Sum the two counts in 17 bits, since a count that lost lock holds
                        // 0xFFE0 or more and would wrap in 16 bits to a small sum
                        default: begin
                            if (17'(errors[8 * ctle_code +: 8]) + 17'(tally) > 17'd255)
                                errors[8 * ctle_code +: 8] <= 8'd255;
                            else
                                errors[8 * ctle_code +: 8] <= errors[8 * ctle_code +: 8] + tally[7:0];
                            phase     <= UPPER;
                            next_trim <= high_trim;
                            if (ctle_code == 2'd3) begin
                                state <= IDLE;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                            end else begin
                                ctle_code <= ctle_code + 2'd1;
                            end
                        end
                    endcase
                end

                // Let the bias supply settle on the held code, which in forced mode has just
                // returned from code 0 of the front-end trim, and on each lower code
                HOLD: begin
                    hold_count <= hold_count + 16'd1;
                    if (hold_count >= step_wait) begin
                        count <= 10'd0;
                        state <= RELOCK;
                    end
                end

                // Give the checker time to lock again at the trained trim, since the last count
                // may have lost lock or the eye moved with the bias, before the trim leaves it
                default: begin
                    count <= count + 10'd1;
                    if (count >= 10'(2 * SETTLE_WORDS - 1)) begin
                        count <= 10'd0;
                        trim  <= next_trim;
                        state <= SETTLE;
                    end
                end
            endcase
        end
    end

endmodule
