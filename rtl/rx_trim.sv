// Offset trim engine

module rx_trim #(
    parameter int SETTLE_CYCLES = 16,
    parameter int COUNT_WORDS   = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        slicer,
    input  logic        front,
    input  logic        odd_bits,
    input  logic [15:0] drift_wait,
    input  logic [15:0] step_wait,
    input  logic [8:0]  target,
    input  logic        reading_done,
    input  logic [8:0]  reading,
    input  logic [31:0] word,
    output logic        reading_start,
    output logic [6:0]  trim_code,
    output logic        busy,
    output logic        done
);

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] FIRST  = 4'd1;
    localparam logic [3:0] DRIFT  = 4'd2;
    localparam logic [3:0] SECOND = 4'd3;
    localparam logic [3:0] SETTLE = 4'd4;
    localparam logic [3:0] COUNT  = 4'd5;
    localparam logic [3:0] DECIDE = 4'd6;
    localparam logic [3:0] WAIT   = 4'd7;
    localparam logic [3:0] CENTRE = 4'd8;

    // Reading of an lpf at SAR full scale, four conversions
    localparam logic [8:0] READING_FULL = 9'd508;

    // Each dcoc trial starts with lpf between 56 and 72 LSB. Below the lpf onset the zeroed
    // integrator reads zero whichever way it drifts, down to the low rail where reset can leave
    // it, so a trial from there reads no drift. One trial at the largest net offset moves lpf by
    // about 35 LSB at fast, which keeps both readings between zero and the top of the string.
    localparam logic [8:0] CENTRE_LOW  = 9'd224;
    localparam logic [8:0] CENTRE_HIGH = 9'd288;
    localparam logic [15:0] ONES_HALF = 16'(COUNT_WORDS * 8);

    // The front-end trim's first reading follows the jump of the bias code to the
    // search's first code, so it waits four step waits as the search does there.
    localparam logic [1:0] FIRST_EXTRA_WAITS = 2'd3;

    logic [3:0]  state;
    logic [6:0]  offset_code;
    logic [2:0]  bit_index;
    logic [8:0]  first_reading;
    logic [15:0] count;
    logic [15:0] ones;
    logic [1:0]  extra_waits;
    logic        positive;
    logic        wide;
    logic        centring;
    logic        centre_up;
    logic [3:0]  first_step;
    logic [3:0]  next_step;

    // Count this slicer's bits in the word
    function automatic logic [4:0] slicer_ones(input logic [31:0] value, input logic odd);
        logic [4:0] total;
        total = 5'd0;
        for (int i = 0; i < 16; i++) total = total + {4'd0, value[2 * i + (odd ? 1 : 0)]};
        return total;
    endfunction

    // Convert offset binary to two's complement, sign-extending the 6-bit trims, and drive
    // the end codes of the range while lpf is centred
    assign trim_code = centring ? (centre_up ? 7'b0011111 : 7'b1100000)
                     : wide ? offset_code ^ 7'b1000000
                            : {~offset_code[5], ~offset_code[5], offset_code[4:0]};

    // Begin each trial bit: the front end waits out its settling, a slicer settles, and a dcoc
    // trial first centres lpf
    function automatic logic [3:0] trial_step(input logic front_trim, input logic slicer_trim);
        return front_trim ? WAIT : slicer_trim ? SETTLE : CENTRE;
    endfunction

    assign first_step = trial_step(front, slicer);
    assign next_step  = trial_step(wide, slicer);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state         <= IDLE;
            offset_code   <= 7'b0100000;
            bit_index     <= 3'd5;
            first_reading <= 9'd0;
            count         <= 16'd0;
            ones          <= 16'd0;
            extra_waits   <= 2'd0;
            positive      <= 1'b0;
            wide          <= 1'b0;
            centring      <= 1'b0;
            centre_up     <= 1'b0;
            reading_start <= 1'b0;
            busy          <= 1'b0;
            done          <= 1'b0;
        end else begin
            reading_start <= 1'b0;
            done          <= 1'b0;

            // Take a start in any state and ahead of an abort, so that a restarted training
            // does not finish the plan of the step that it left
            if (start) begin
                busy          <= 1'b1;
                wide          <= front;
                offset_code   <= front ? 7'b1000000 : 7'b0100000;
                bit_index     <= front ? 3'd6 : 3'd5;
                first_reading <= 9'd0;
                count         <= 16'd0;
                ones          <= 16'd0;
                extra_waits   <= FIRST_EXTRA_WAITS;
                positive      <= 1'b0;
                centre_up     <= 1'b1;
                state         <= first_step;
                centring      <= first_step == CENTRE;
                reading_start <= first_step == CENTRE;
            end else if (abort) begin
                state    <= IDLE;
                busy     <= 1'b0;
                centring <= 1'b0;
            end else case (state)
                IDLE: ;

                // Drive lpf towards mid-scale at an end code, reading it back to back
                CENTRE: begin
                    if (reading_done) begin
                        reading_start <= 1'b1;
                        if (reading < CENTRE_LOW) begin
                            centre_up <= 1'b1;
                        end else if (reading > CENTRE_HIGH) begin
                            centre_up <= 1'b0;
                        end else begin
                            centring <= 1'b0;
                            state    <= FIRST;
                        end
                    end
                end

                // Read lpf twice, drift_wait apart
                FIRST: begin
                    if (reading_done) begin
                        first_reading <= reading;
                        count         <= 16'd0;
                        state         <= DRIFT;
                    end
                end

                DRIFT: begin
                    count <= count + 16'd1;
                    if (count >= drift_wait) begin
                        reading_start <= 1'b1;
                        state         <= SECOND;
                    end
                end

                // Take a railed high lpf as a rising drift, and a front-end
                // reading above the target as too high
                SECOND: begin
                    if (reading_done) begin
                        positive <= wide ? reading > target
                                         : reading > first_reading
                                           || first_reading >= READING_FULL && reading >= READING_FULL;
                        state    <= DECIDE;
                    end
                end

                // Let the trim reach the word before counting
                SETTLE: begin
                    count <= count + 16'd1;
                    if (count >= 16'(SETTLE_CYCLES)) begin
                        count <= 16'd0;
                        ones  <= 16'd0;
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    ones  <= ones + {11'd0, slicer_ones(word, odd_bits)};
                    count <= count + 16'd1;
                    if (count == 16'(COUNT_WORDS - 1)) state <= DECIDE;
                end

                // Let the offset loop settle on the trial front-end trim
                WAIT: begin
                    count <= count + 16'd1;
                    if (count >= step_wait) begin
                        count <= 16'd0;
                        if (extra_waits != 2'd0) begin
                            extra_waits <= extra_waits - 2'd1;
                        end else begin
                            reading_start <= 1'b1;
                            state         <= SECOND;
                        end
                    end
                end

                // Keep or clear the trial bit
                default: begin
                    if (slicer ? ones > ONES_HALF : positive) offset_code[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        offset_code[bit_index - 3'd1] <= 1'b1;
                        bit_index                     <= bit_index - 3'd1;
                        count                         <= 16'd0;
                        state                         <= next_step;
                        centring                      <= next_step == CENTRE;
                        reading_start                 <= next_step == CENTRE;
                    end
                end
            endcase
        end
    end

endmodule
