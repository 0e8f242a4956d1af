// CTLE zero selection on PRBS

module rx_ctle #(
    parameter int SETTLE_WORDS  = 12,
    parameter int COUNT_WORDS   = 32,
    parameter int BACKOFF_CODES = 8,
    parameter int SCOUT_TRIMS   = 16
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
    output logic [7:0]  bias_code,
    output logic [1:0]  ctle_code,
    output logic [5:0]  trim_code,
    output logic [31:0] margins,
    output logic [1:0]  result,
    output logic        busy,
    output logic        done
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] COUNT  = 3'd2;
    localparam logic [2:0] DECIDE = 3'd3;
    localparam logic [2:0] NEXT   = 3'd4;
    localparam logic [2:0] HOLD   = 3'd5;
    localparam logic [2:0] RELOCK = 3'd6;

    localparam logic [1:0] CENTRE = 2'd0;
    localparam logic [1:0] UP     = 2'd1;
    localparam logic [1:0] DOWN   = 2'd2;
    localparam logic [1:0] SCOUT  = 2'd3;

    localparam logic signed [7:0] SCOUT_SPAN = 8'(SCOUT_TRIMS);

    // One past each end of the trim range, taken as failing without a test
    localparam logic signed [7:0] ABOVE_TOP    = 8'sd32;
    localparam logic signed [7:0] BELOW_BOTTOM = -8'sd33;

    logic [2:0]        state;
    logic [1:0]        phase;
    logic [15:0]       hold_count;
    logic [7:0]        count;
    logic              failed;
    logic signed [7:0] trim;
    logic signed [7:0] start_trim;
    logic signed [7:0] next_trim;
    logic signed [7:0] up_pass;
    logic signed [7:0] up_fail;
    logic signed [7:0] down_pass;
    logic signed [7:0] down_fail;
    logic signed [7:0] up_middle;
    logic signed [7:0] down_middle;
    logic [7:0]        margin;
    logic signed [7:0] scout_high;
    logic signed [7:0] scout_low;
    logic signed [7:0] start_high;

    // Slicer A decides the even bits of the word
    logic [15:0] even_errors;
    for (genvar i = 0; i < 16; i++) begin : even
        assign even_errors[i] = error_bits[2 * i];
    end

    assign trim_code   = trim[5:0];
    assign up_middle   = (up_pass + up_fail) >>> 1;
    assign down_middle = (down_pass + down_fail) >>> 1;
    assign margin      = 8'(up_pass - down_pass + 8'sd1);

    // Trims half the range either side of the trained trim, within the range
    assign scout_high = start_trim + SCOUT_SPAN > 8'sd31 ? 8'sd31 : start_trim + SCOUT_SPAN;
    assign scout_low  = start_trim - SCOUT_SPAN < -8'sd32 ? -8'sd32 : start_trim - SCOUT_SPAN;
    assign start_high = $signed(trained_trim) + SCOUT_SPAN > 8'sd31 ? 8'sd31 : $signed(trained_trim) + SCOUT_SPAN;

    // Keep the written code unless another code has a strictly wider margin
    always_comb begin
        result = written_code;
        for (int k = 0; k < 4; k++)
            if (margins[8 * k +: 8] > margins[8 * result +: 8]) result = 2'(k);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            phase      <= CENTRE;
            count      <= 8'd0;
            failed     <= 1'b0;
            trim       <= 8'sd0;
            start_trim <= 8'sd0;
            next_trim  <= 8'sd0;
            up_pass    <= 8'sd0;
            up_fail    <= 8'sd0;
            down_pass  <= 8'sd0;
            down_fail  <= 8'sd0;
            ctle_code  <= 2'd0;
            margins    <= 32'd0;
            busy       <= 1'b0;
            done       <= 1'b0;
            hold_count <= 16'd0;
            bias_code  <= 8'd0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= IDLE;
                busy  <= 1'b0;
            end else case (state)
                // Follow the held code, so that the lane's bias does not move when the
                // training state hands the bias to this step
                IDLE: begin
                    bias_code <= held_code;
                    if (start) begin
                        busy       <= 1'b1;
                        ctle_code  <= written_code;
                        margins    <= 32'd0;
                        phase      <= SCOUT;
                        start_trim <= 8'($signed(trained_trim));
                        trim       <= 8'($signed(trained_trim));
                        next_trim  <= start_high;
                        count      <= 8'd0;
                        hold_count <= 16'd0;
                        state      <= HOLD;
                    end
                end

                // Let the code or trim reach the checker and the checker relock
                SETTLE: begin
                    count <= count + 8'd1;
                    if (count >= 8'(SETTLE_WORDS - 1)) begin
                        count  <= 8'd0;
                        failed <= 1'b0;
                        state  <= COUNT;
                    end
                end

                // Count words, not time; an unlocked checker flags every bit
                COUNT: begin
                    if (even_errors != 16'd0) failed <= 1'b1;
                    count <= count + 8'd1;
                    if (count >= 8'(COUNT_WORDS - 1)) state <= DECIDE;
                end

                // Lower the bias while the written code is clear half the trim range either
                // side, then narrow each code's error-free edge above the trained trim and below
                DECIDE: begin
                    state <= NEXT;
                    case (phase)
                        SCOUT: begin
                            state <= SETTLE;
                            if (failed || trim < start_trim && bias_code < 8'(BACKOFF_CODES)) begin
                                phase     <= CENTRE;
                                trim      <= start_trim;
                                ctle_code <= 2'd0;
                            end else if (trim > start_trim) begin
                                trim <= scout_low;
                            end else begin
                                bias_code  <= bias_code - 8'(BACKOFF_CODES);
                                trim       <= start_trim;
                                next_trim  <= scout_high;
                                hold_count <= 16'd0;
                                state      <= HOLD;
                            end
                        end
                        CENTRE: begin
                            up_pass   <= start_trim;
                            up_fail   <= ABOVE_TOP;
                            down_pass <= start_trim;
                            down_fail <= BELOW_BOTTOM;
                            phase     <= failed ? DOWN : UP;
                            if (failed) begin
                                // An eye closed at the trained trim scores zero
                                up_pass   <= start_trim - 8'sd1;
                                down_fail <= start_trim - 8'sd1;
                            end
                        end
                        UP:      if (failed) up_fail <= trim; else up_pass <= trim;
                        DOWN:    if (failed) down_fail <= trim; else down_pass <= trim;
                    endcase
                end

                // Try the middle of the open interval, or finish this code
                NEXT: begin
                    count <= 8'd0;
                    if (phase == UP && up_fail - up_pass > 8'sd1) begin
                        trim  <= up_middle;
                        state <= SETTLE;
                    end else if (phase == UP) begin
                        phase <= DOWN;
                    end else if (down_pass - down_fail > 8'sd1) begin
                        trim  <= down_middle;
                        state <= SETTLE;
                    end else begin
                        phase <= CENTRE;
                        trim  <= start_trim;
                        if (ctle_code == 2'd3) begin
                            margins[8 * ctle_code +: 8] <= margin;
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            margins[8 * ctle_code +: 8] <= margin;
                            ctle_code <= ctle_code + 2'd1;
                            state     <= SETTLE;
                        end
                    end
                end

                // Let the bias supply settle on the held code, which in forced mode has just
                // returned from code 0 of the front-end trim, and on each lower code
                HOLD: begin
                    hold_count <= hold_count + 16'd1;
                    if (hold_count >= step_wait) begin
                        count <= 8'd0;
                        state <= RELOCK;
                    end
                end

                // Give the checker time to lock again at the trained trim, since the eye
                // moved with the bias, before the trim leaves it
                default: begin
                    count <= count + 8'd1;
                    if (count >= 8'(2 * SETTLE_WORDS - 1)) begin
                        count <= 8'd0;
                        trim  <= next_trim;
                        state <= SETTLE;
                    end
                end
            endcase
        end
    end

endmodule
