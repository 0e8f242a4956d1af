// Demux outputs to word

module rx_deser (
    input  logic        clk_des,
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        rst_word_n,
    input  logic [3:0]  demux0,
    input  logic [3:0]  demux1,
    output logic [31:0] word
);

    // Synchronise reset release to the falling clk_des edge
    logic [1:0] des_reset;

    always_ff @(negedge clk_des or negedge rst_n) begin
        if (!rst_n) des_reset <= 2'b00;
        else des_reset <= {des_reset[0], 1'b1};
    end

    // Toggle once a word for phase alignment
    logic word_toggle;

    always_ff @(posedge clk_word) begin
        if (!rst_word_n) word_toggle <= 1'b0;
        else word_toggle <= ~word_toggle;
    end

    // Interleave even and odd bits of one 2 GHz cycle
    logic [7:0] capture;

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            capture[2 * i]     = demux0[i];
            capture[2 * i + 1] = demux1[i];
        end
    end

    // Sample the toggle on the rising clk_des edge. The transfer from clk_word
    // then has 500 ps against 250 ps to the falling edge, enough for the skew
    // between the two clock trees, and the toggle is still found on the second
    // falling edge, so the held word keeps its slot.
    logic toggle_seen;

    always_ff @(posedge clk_des) begin
        if (!des_reset[1]) toggle_seen <= 1'b0;
        else toggle_seen <= word_toggle;
    end

    // Assemble four captures on the falling clk_des edge
    logic [31:0] assembly;
    logic [31:0] held;
    logic        toggle_last;
    logic [1:0]  slot;

    // The held word loads on the third falling edge after clk_word rises,
    // 1.25 ns after that edge and 0.75 ns before the next one, so clk_word
    // takes it as a phase-related transfer with no synchroniser.
    always_ff @(negedge clk_des) begin
        if (!des_reset[1]) begin
            assembly    <= 32'd0;
            held        <= 32'd0;
            toggle_last <= 1'b0;
            slot        <= 2'd0;
        end else begin
            assembly    <= {capture, assembly[31:8]};
            toggle_last <= toggle_seen;
            slot        <= (toggle_seen ^ toggle_last) ? 2'd1 : slot + 2'd1;
            if (slot == 2'd1) held <= assembly;
        end
    end

    always_ff @(posedge clk_word) begin
        if (!rst_word_n) word <= 32'd0;
        else word <= held;
    end

endmodule
