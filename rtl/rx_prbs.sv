// PRBS generator and checker

module rx_prbs #(
    parameter int LOCK_WORDS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        prbs31,
    input  logic [31:0] word,
    input  logic        clear_errors,
    output logic [31:0] pattern,
    output logic        locked,
    output logic [31:0] errors,
    output logic [31:0] error_bits
);

    // Next word of the sequence, earliest bit at bit 0. Each pass fills the new word from
    // the taps, and the passes resolve the taps that fall inside the new word itself.
    function automatic logic [31:0] extend(input logic [31:0] value, input logic long);
        logic [63:0] joined;
        joined = {32'd0, value};
        if (long) begin
            for (int k = 0; k < 2; k++) joined[63:32] = joined[35:4] ^ joined[32:1];
        end else begin
            for (int k = 0; k < 6; k++) joined[63:32] = joined[57:26] ^ joined[56:25];
        end
        return joined[63:32];
    endfunction

    function automatic logic [5:0] ones(input logic [31:0] value);
        logic [5:0] total;
        total = 6'd0;
        for (int i = 0; i < 32; i++) total = total + {5'd0, value[i]};
        return total;
    endfunction

    // Extend a sequence by one word
    logic [31:0] pattern_next;
    logic [31:0] predicted;
    logic [31:0] reference;

    always_comb pattern_next = extend(pattern, prbs31);
    always_comb predicted    = extend(reference, prbs31);

    // Generator. A switch of polynomial can leave the new one's state all zero, its fixed point, so
    // the generator starts again from all ones in place of a zero word.
    always_ff @(posedge clk) begin
        if (!rst_n) pattern <= 32'hFFFF_FFFF;
        else if (enable) pattern <= pattern_next == 32'd0 ? 32'hFFFF_FFFF : pattern_next;
    end

    // Checker
    logic [31:0] previous;
    logic [31:0] expected;
    logic [2:0]  good_words;

    // Predict from the received word until locked, then run free
    assign reference = locked ? expected : previous;
    logic [5:0] mismatches;
    assign mismatches = ones(word ^ predicted);

    // Wrong bits of this word, every bit while the checker is off or unlocked
    assign error_bits = enable && locked ? word ^ predicted : 32'hFFFF_FFFF;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            previous   <= 32'd0;
            expected   <= 32'd0;
            locked     <= 1'b0;
            good_words <= 3'd0;
            errors     <= 32'd0;
        end else if (!enable) begin
            locked     <= 1'b0;
            good_words <= 3'd0;
            if (clear_errors) errors <= 32'd0;
        end else begin
            previous <= word;
            if (!locked) begin
                expected <= word;
                if (mismatches != 6'd0 || word == 32'd0) begin
                    good_words <= 3'd0;
                end else if (good_words == 3'(LOCK_WORDS - 1)) begin
                    locked <= 1'b1;
                end else begin
                    good_words <= good_words + 3'd1;
                end
            end else begin
                expected <= predicted;

                // Drop lock when half the word is wrong
                if (mismatches >= 6'd16) begin
                    locked     <= 1'b0;
                    good_words <= 3'd0;
                end
            end

            // Count errors while locked, saturating
            if (clear_errors) errors <= 32'd0;
            else if (locked && errors != 32'hFFFF_FFFF) begin
                if ({26'd0, mismatches} > ~errors) errors <= 32'hFFFF_FFFF;
                else errors <= errors + {26'd0, mismatches};
            end
        end
    end

endmodule
