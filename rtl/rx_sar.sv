// Lane SAR monitor control

module rx_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [6:0] sar_code,
    output logic [1:0] sar_dither,
    output logic       done,
    output logic [8:0] reading
);

    logic       busy;
    logic [2:0] phase;
    logic [1:0] conversion;
    logic [8:0] sum;
    logic       top;
    logic [6:0] decided;
    logic [2:0] bit_index;

    // Decide the bit under trial
    assign bit_index = 3'd6 - phase;

    always_comb begin
        decided = sar_code;
        if (!cmp) decided[bit_index] = 1'b0;
        if (phase != 3'd6) decided[bit_index - 3'd1] = 1'b1;
    end

    // Run four conversions with dither 0, 1/4, 1/2 and 3/4 LSB. Keep this block's asynchronous
    // reset, since the conversion bench releases reset before its first clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            phase      <= 3'd0;
            conversion <= 2'd0;
            sum        <= 9'd0;
            top        <= 1'b0;
            sar_code   <= 7'd0;
            sar_dither <= 2'd0;
            done       <= 1'b0;
            reading    <= 9'd0;
        end else begin
            done <= 1'b0;
            if (!busy) begin
                if (start) begin
                    busy       <= 1'b1;
                    phase      <= 3'd0;
                    conversion <= 2'd0;
                    sum        <= 9'd0;
                    top        <= 1'b0;
                    sar_code   <= 7'b1000000;
                    sar_dither <= 2'd0;
                end
            end else if (phase != 3'd7) begin
                sar_code <= decided;
                phase    <= phase + 3'd1;
                if (phase == 3'd6) begin
                    sum <= sum + {2'b00, decided};
                    if (decided == 7'd127) top <= 1'b1;
                end
            end else if (conversion == 2'd3) begin
                busy    <= 1'b0;
                done    <= 1'b1;

                // Add back the dither and the string's half-LSB base, so the reading is
                // floor(4 lpf) in quarter LSB. Tap k of the string sits at k + 1/2 LSB, so
                // codes taken 0, 1/4, 1/2 and 3/4 LSB up sum to floor(4 lpf) - 5.
                // A conversion at the top code reads full scale, because lpf may lie
                // anywhere above the top tap and 4 x 127 + 5 would not fit.
                reading <= top ? 9'd511 : sum + 9'd5;
            end else begin
                conversion <= conversion + 2'd1;
                sar_dither <= conversion + 2'd1;
                sar_code   <= 7'b1000000;
                phase      <= 3'd0;
            end
        end
    end

endmodule
