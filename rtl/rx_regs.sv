// Lane register block

module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [31:0] wdata,
    input  logic        we,
    output logic [31:0] rdata,

    output logic        forced_mode,
    output logic [7:0]  forced_code,
    output logic        prbs31,
    output logic        prbs_enable,
    output logic        ctle_keep,
    output logic        train_start,
    output logic [9:0]  limit,
    output logic [8:0]  ceiling,
    output logic [7:0]  start_code,
    output logic [15:0] step_wait,
    output logic [15:0] drift_wait,
    output logic [23:0] timeout_dcoc,
    output logic [23:0] timeout_slicer0,
    output logic [23:0] timeout_slicer1,
    output logic [23:0] timeout_search,
    output logic [23:0] timeout_front,
    output logic [23:0] timeout_ctle,
    output logic [8:0]  front_target,
    output logic [1:0]  ctle_zero,
    output logic [5:0]  trim_dcoc,
    output logic [5:0]  trim_slicer0,
    output logic [5:0]  trim_slicer1,
    output logic [6:0]  trim_front,
    output logic        clear_errors,

    input  logic        load_dcoc,
    input  logic        load_slicer0,
    input  logic        load_slicer1,
    input  logic        load_front,
    input  logic        load_ctle,
    input  logic [6:0]  trim_result,
    input  logic [1:0]  ctle_result,
    input  logic [31:0] ctle_errors,
    input  logic        locked,
    input  logic        no_limit,
    input  logic        flag_dcoc,
    input  logic        flag_slicer0,
    input  logic        flag_slicer1,
    input  logic        flag_front,
    input  logic        flag_ctle,
    input  logic        flag_ctle_unmeasured,
    input  logic        flag_search,
    input  logic        search_wait,
    input  logic        ceiling_stop,
    input  logic        prbs_locked,
    input  logic [3:0]  train_state,
    input  logic [7:0]  bias_code,
    input  logic [31:0] prbs_errors
);

    // Addresses
    localparam logic [4:0] CONTROL         = 5'd0;
    localparam logic [4:0] FORCED_CODE     = 5'd1;
    localparam logic [4:0] LIMIT           = 5'd2;
    localparam logic [4:0] CEILING         = 5'd3;
    localparam logic [4:0] START_CODE      = 5'd4;
    localparam logic [4:0] STEP_WAIT       = 5'd5;
    localparam logic [4:0] DRIFT_WAIT      = 5'd6;
    localparam logic [4:0] TIMEOUT_DCOC    = 5'd7;
    localparam logic [4:0] TIMEOUT_SLICER0 = 5'd8;
    localparam logic [4:0] TIMEOUT_SLICER1 = 5'd9;
    localparam logic [4:0] TIMEOUT_SEARCH  = 5'd10;
    localparam logic [4:0] CTLE_ZERO       = 5'd11;
    localparam logic [4:0] TRIM_DCOC       = 5'd12;
    localparam logic [4:0] TRIM_SLICER0    = 5'd13;
    localparam logic [4:0] TRIM_SLICER1    = 5'd14;
    localparam logic [4:0] STATUS          = 5'd15;
    localparam logic [4:0] PRBS_ERRORS     = 5'd16;
    localparam logic [4:0] TRIM_FRONT      = 5'd17;
    localparam logic [4:0] FRONT_TARGET    = 5'd18;
    localparam logic [4:0] TIMEOUT_FRONT   = 5'd19;
    localparam logic [4:0] TIMEOUT_CTLE    = 5'd20;
    localparam logic [4:0] CTLE_ERRORS     = 5'd21;

    // Second-difference limit in quarter LSB (sums of four dithered conversions).
    // The model's best sensitivity at -20 dBm, swept over bias codes on runs at the levels of the
    // sensitivity, lies at gains of 33 to 39, below M_opt of the noise at the slicer (about 42),
    // codes 250 to 252 of the bias supply. The second difference at -20 dBm is 14 to 16 at
    // code 250 and 19 to 23 at code 251, so the reset value of 17 stops the climb at 250 to 251,
    // within two codes of the best and four below the top code, where a breakdown 0.5 % above
    // nominal still meets its limit in the code range.
    localparam logic [9:0] LIMIT_RESET = 10'd17;

    // lpf ceiling at 120 LSB, below SAR full scale at 127
    localparam logic [8:0] CEILING_RESET = 9'd480;

    // lpf target of the front-end trim at the search's first code, 6 LSB. The trim ends
    // less than one step (about 1 LSB) below it, which keeps lpf above the 4 LSB floor.
    localparam logic [8:0] FRONT_TARGET_RESET = 9'd24;

    // CTLE step: a step wait and two scout counts of 68 words for each of up to 32 bias steps
    // down, then two counts of 548 words for each code, about 58 000 cycles at the reset step wait
    localparam logic [23:0] TIMEOUT_CTLE_RESET = 24'd150_000;

    // dcoc trim time-out of 200 us. From the low rail at reset the zeroed integrator needs the
    // net offset times time of 530 to 700 mV us before lpf lifts off zero, 23 us at an end code's
    // 31 mV, and each trial then starts from mid-scale.
    localparam logic [23:0] TIMEOUT_DCOC_RESET = 24'd100_000;

    // Step wait of 3 us at 500 MHz
    localparam logic [15:0] STEP_WAIT_RESET = 16'd1500;

    // Registers
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            forced_mode     <= 1'b0;
            forced_code     <= 8'd0;
            prbs31          <= 1'b0;
            prbs_enable     <= 1'b0;
            ctle_keep       <= 1'b0;
            train_start     <= 1'b0;
            limit           <= LIMIT_RESET;
            ceiling         <= CEILING_RESET;
            start_code      <= 8'd128;
            step_wait       <= STEP_WAIT_RESET;
            drift_wait      <= 16'd500;
            timeout_dcoc    <= TIMEOUT_DCOC_RESET;
            timeout_slicer0 <= 24'd5_000;
            timeout_slicer1 <= 24'd5_000;
            timeout_search  <= 24'd250_000;
            timeout_front   <= 24'd25_000;
            timeout_ctle    <= TIMEOUT_CTLE_RESET;
            front_target    <= FRONT_TARGET_RESET;
            ctle_zero       <= 2'b01;
            trim_dcoc       <= 6'd0;
            trim_slicer0    <= 6'd0;
            trim_slicer1    <= 6'd0;
            trim_front      <= 7'd0;
            clear_errors    <= 1'b0;
        end else begin
            train_start  <= 1'b0;
            clear_errors <= 1'b0;

            // Take trim results from the training
            if (load_dcoc) trim_dcoc <= trim_result[5:0];
            if (load_front) trim_front <= trim_result;
            if (load_slicer0) trim_slicer0 <= trim_result[5:0];
            if (load_slicer1) trim_slicer1 <= trim_result[5:0];
            if (load_ctle) ctle_zero <= ctle_result;

            if (we) begin
                case (addr)
                    CONTROL: begin
                        forced_mode <= wdata[0];
                        prbs31      <= wdata[1];
                        prbs_enable <= wdata[2];
                        ctle_keep   <= wdata[3];
                        train_start <= wdata[8];
                    end
                    FORCED_CODE:     forced_code     <= wdata[7:0];
                    LIMIT:           limit           <= wdata[9:0];
                    CEILING:         ceiling         <= wdata[8:0];
                    START_CODE:      start_code      <= wdata[7:0];
                    STEP_WAIT:       step_wait       <= wdata[15:0];
                    DRIFT_WAIT:      drift_wait      <= wdata[15:0];
                    TIMEOUT_DCOC:    timeout_dcoc    <= wdata[23:0];
                    TIMEOUT_SLICER0: timeout_slicer0 <= wdata[23:0];
                    TIMEOUT_SLICER1: timeout_slicer1 <= wdata[23:0];
                    TIMEOUT_SEARCH:  timeout_search  <= wdata[23:0];
                    CTLE_ZERO:       ctle_zero       <= wdata[1:0];
                    TRIM_DCOC:       trim_dcoc       <= wdata[5:0];
                    TRIM_SLICER0:    trim_slicer0    <= wdata[5:0];
                    TRIM_SLICER1:    trim_slicer1    <= wdata[5:0];
                    PRBS_ERRORS:     clear_errors    <= 1'b1;
                    TRIM_FRONT:      trim_front      <= wdata[6:0];
                    FRONT_TARGET:    front_target    <= wdata[8:0];
                    TIMEOUT_FRONT:   timeout_front   <= wdata[23:0];
                    TIMEOUT_CTLE:    timeout_ctle    <= wdata[23:0];
                    default: ;
                endcase
            end
        end
    end

    // Read port
    always_comb begin
        case (addr)
            CONTROL:         rdata = {28'd0, ctle_keep, prbs_enable, prbs31, forced_mode};
            FORCED_CODE:     rdata = {24'd0, forced_code};
            LIMIT:           rdata = {22'd0, limit};
            CEILING:         rdata = {23'd0, ceiling};
            START_CODE:      rdata = {24'd0, start_code};
            STEP_WAIT:       rdata = {16'd0, step_wait};
            DRIFT_WAIT:      rdata = {16'd0, drift_wait};
            TIMEOUT_DCOC:    rdata = {8'd0, timeout_dcoc};
            TIMEOUT_SLICER0: rdata = {8'd0, timeout_slicer0};
            TIMEOUT_SLICER1: rdata = {8'd0, timeout_slicer1};
            TIMEOUT_SEARCH:  rdata = {8'd0, timeout_search};
            CTLE_ZERO:       rdata = {30'd0, ctle_zero};
            TRIM_DCOC:       rdata = {26'd0, trim_dcoc};
            TRIM_SLICER0:    rdata = {26'd0, trim_slicer0};
            TRIM_SLICER1:    rdata = {26'd0, trim_slicer1};
            STATUS:          rdata = {8'd0, bias_code, ceiling_stop, flag_ctle_unmeasured, flag_ctle, train_state[3],
                                      flag_front, train_state[2:0],
                                      prbs_locked, search_wait, flag_search, flag_slicer1,
                                      flag_slicer0, flag_dcoc, no_limit, locked};
            PRBS_ERRORS:     rdata = prbs_errors;
            TRIM_FRONT:      rdata = {25'd0, trim_front};
            FRONT_TARGET:    rdata = {23'd0, front_target};
            TIMEOUT_FRONT:   rdata = {8'd0, timeout_front};
            TIMEOUT_CTLE:    rdata = {8'd0, timeout_ctle};
            CTLE_ERRORS:     rdata = ctle_errors;
            default:         rdata = 32'd0;
        endcase
    end

endmodule
