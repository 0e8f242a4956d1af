// Logic reset test

`timescale 1ps / 1ps

module reset_tb;

    logic        clk_word = 1'b0;
    logic        clk_des  = 1'b1;
    logic        rst_n    = 1'b0;
    logic [4:0]  addr     = 5'd0;
    logic [31:0] wdata    = 32'd0;
    logic        we       = 1'b0;
    logic        cmp      = 1'b0;
    logic [3:0]  demux0   = 4'd0;
    logic [3:0]  demux1   = 4'd0;

    logic [31:0] rdata;
    logic [6:0]  sar_code;
    logic [1:0]  sar_dither;
    logic [5:0]  trim_dcoc;
    logic [5:0]  trim_slicer0;
    logic [5:0]  trim_slicer1;
    logic [6:0]  trim_front;
    logic        z1;
    logic        z0;
    logic        zero;
    logic [7:0]  bias_code;
    logic        locked;
    logic [31:0] word;
    logic [31:0] pattern;

    rx_logic dut (.*);

    // Clocks, 2 GHz and 500 MHz with common rising edges. clk_des starts high,
    // so that it rises with clk_word at 1 ns and every 2 ns after.
    always #250 clk_des = ~clk_des;
    always #1000 clk_word = ~clk_word;

    // Every output bit in one vector
    logic [143:0] outputs;
    assign outputs = {rdata, sar_code, sar_dither, trim_dcoc, trim_slicer0, trim_slicer1, trim_front,
                      z1, z0, zero, bias_code, locked, word, pattern};

    logic [143:0] unknown;
    int           unknown_outputs;
    int           checks;

    // Record any bit that is not 0 or 1
    task automatic check_outputs();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        checks++;
    endtask

    initial begin
        unknown = '0;
        checks  = 0;
        $display("reset test: holding reset for 20 ns");
        #20000;
        check_outputs();

        // Release reset away from the clock edges
        #500 rst_n = 1'b1;
        $display("reset test: reset released, checking every cycle for 200 ns");
        repeat (100) begin
            @(negedge clk_word);
            check_outputs();
        end

        // Read every register address
        $display("reset test: reading every register");
        for (int a = 0; a < 32; a++) begin
            @(negedge clk_word);
            addr = 5'(a);
            #1;
            check_outputs();
        end

        unknown_outputs = 0;
        for (int i = 0; i < $bits(outputs); i++) if (unknown[i]) unknown_outputs++;
        $display("reset test: %0d checks of %0d output bits", checks, $bits(outputs));
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
