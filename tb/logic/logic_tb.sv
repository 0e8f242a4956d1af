// Logic bench top

`timescale 1ps / 1ps

module logic_tb;

    logic        clk_word = 1'b0;
    logic        clk_des  = 1'b1;
    logic        rst_n;
    logic [4:0]  addr;
    logic [31:0] wdata;
    logic        we;
    logic        cmp;
    logic [3:0]  demux0;
    logic [3:0]  demux1;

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

    rx_logic logic_top (.*);

    // String tap under trial, so that the model's comparator waits on one signal
    logic [8:0]  sar_tap;
    assign sar_tap = {sar_code, sar_dither};

    // Clocks, 2 GHz and 500 MHz with common rising edges. clk_des starts high,
    // so that it rises with clk_word at 1 ns and every 2 ns after.
    always #250 clk_des = ~clk_des;
    always #1000 clk_word = ~clk_word;

endmodule
