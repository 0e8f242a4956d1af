// SAR control for the conversion bench

`timescale 1ps/1ps

module sar_cosim (
    input  logic [3:0]  controls,
    output logic [18:0] results
);

    logic [6:0] sar_code;
    logic [1:0] sar_dither;
    logic       done;
    logic [8:0] reading;

    rx_sar sar (
        .clk(controls[3]),
        .rst_n(controls[2]),
        .start(controls[1]),
        .cmp(controls[0]),
        .sar_code(sar_code),
        .sar_dither(sar_dither),
        .done(done),
        .reading(reading)
    );

    assign results = {sar_code, sar_dither, done, reading};

    // Log each finished reading for the bench
    always @(posedge controls[3])
        if (done) $display("sar reading %0d at %0t ps", reading, $time);

endmodule
