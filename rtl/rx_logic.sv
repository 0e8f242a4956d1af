// Receive lane logic top

module rx_logic (
    input  logic        clk_word,
    input  logic        clk_des,
    input  logic        rst_n,

    input  logic [4:0]  addr,
    input  logic [31:0] wdata,
    input  logic        we,
    output logic [31:0] rdata,

    input  logic        cmp,
    output logic [6:0]  sar_code,
    output logic [1:0]  sar_dither,

    input  logic [3:0]  demux0,
    input  logic [3:0]  demux1,

    output logic [5:0]  trim_dcoc,
    output logic [5:0]  trim_slicer0,
    output logic [5:0]  trim_slicer1,
    output logic [6:0]  trim_front,
    output logic        z1,
    output logic        z0,
    output logic        zero,
    output logic [7:0]  bias_code,
    output logic        locked,
    output logic [31:0] word,
    output logic [31:0] pattern
);

    // Synchronise reset release to clk_word
    logic [1:0] word_reset;
    logic       rst_word_n;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) word_reset <= 2'b00;
        else word_reset <= {word_reset[0], 1'b1};
    end

    assign rst_word_n = word_reset[1];

    // Register outputs
    logic        forced_mode;
    logic [7:0]  forced_code;
    logic        prbs31;
    logic        prbs_enable;
    logic        ctle_keep;
    logic        train_start;
    logic [9:0]  limit;
    logic [8:0]  ceiling;
    logic [7:0]  start_code;
    logic [15:0] step_wait;
    logic [15:0] drift_wait;
    logic [23:0] timeout_dcoc;
    logic [23:0] timeout_slicer0;
    logic [23:0] timeout_slicer1;
    logic [23:0] timeout_search;
    logic [23:0] timeout_front;
    logic [23:0] timeout_ctle;
    logic [8:0]  front_target;
    logic [1:0]  ctle_zero;
    logic [5:0]  reg_trim_dcoc;
    logic [5:0]  reg_trim_slicer0;
    logic [5:0]  reg_trim_slicer1;
    logic [6:0]  reg_trim_front;
    logic        clear_errors;

    // Engine signals
    logic        reading_start;
    logic        reading_done;
    logic [8:0]  reading;
    logic        trim_reading_start;
    logic        search_reading_start;
    logic [6:0]  trim_code;
    logic        trim_done;
    logic        trim_start;
    logic        trim_abort;
    logic        trim_slicer;
    logic        trim_front_step;
    logic        trim_odd;
    logic        search_start;
    logic        search_abort;
    logic        search_clear;
    logic        forced_bias;
    logic [7:0]  search_code;
    logic [2:0]  search_state;
    logic        search_waiting;
    logic        search_parked;
    logic        no_limit;
    logic        search_timed_out;
    logic        ceiling_stop;
    logic [3:0]  train_state;
    logic        load_dcoc;
    logic        load_slicer0;
    logic        load_slicer1;
    logic        load_front;
    logic        load_ctle;
    logic        ctle_start;
    logic        ctle_abort;
    logic        ctle_done;
    logic        ctle_unmeasured;
    logic [1:0]  ctle_trial;
    logic [5:0]  ctle_trim;
    logic [7:0]  ctle_bias;
    logic [31:0] ctle_errors;
    logic [1:0]  ctle_result;
    logic [31:0] error_bits;
    logic        flag_ctle;
    logic        flag_ctle_unmeasured;
    logic        flag_dcoc;
    logic        flag_slicer0;
    logic        flag_slicer1;
    logic        flag_front;
    logic        prbs_locked;
    logic [31:0] prbs_errors;

    rx_regs regs (
        .clk(clk_word), .rst_n(rst_word_n),
        .addr, .wdata, .we, .rdata,
        .forced_mode, .forced_code, .prbs31, .prbs_enable, .ctle_keep, .train_start, .limit, .ceiling, .start_code,
        .step_wait, .drift_wait, .timeout_dcoc, .timeout_slicer0, .timeout_slicer1,
        .timeout_search, .timeout_front, .timeout_ctle, .front_target, .ctle_zero,
        .trim_dcoc(reg_trim_dcoc), .trim_slicer0(reg_trim_slicer0), .trim_slicer1(reg_trim_slicer1),
        .trim_front(reg_trim_front), .clear_errors,
        .load_dcoc, .load_slicer0, .load_slicer1, .load_front, .load_ctle, .trim_result(trim_code),
        .ctle_result, .ctle_errors,
        .locked, .no_limit, .flag_dcoc, .flag_slicer0, .flag_slicer1, .flag_front, .flag_ctle,
        .flag_ctle_unmeasured, .flag_search(search_timed_out), .search_wait(search_waiting), .ceiling_stop,
        .prbs_locked,
        .train_state, .bias_code, .prbs_errors
    );

    // Share the SAR between trim and search
    assign reading_start = trim_reading_start | search_reading_start;

    rx_sar sar (
        .clk(clk_word), .rst_n(rst_word_n),
        .start(reading_start), .cmp, .sar_code, .sar_dither,
        .done(reading_done), .reading
    );

    rx_trim trim (
        .clk(clk_word), .rst_n(rst_word_n),
        .start(trim_start), .abort(trim_abort), .slicer(trim_slicer), .front(trim_front_step),
        .odd_bits(trim_odd), .drift_wait, .step_wait, .target(front_target),
        .reading_done, .reading, .word,
        .reading_start(trim_reading_start), .trim_code, .busy(), .done(trim_done)
    );

    rx_bias_search search (
        .clk(clk_word), .rst_n(rst_word_n),
        .start(search_start), .abort(search_abort), .clear(search_clear), .start_code, .limit, .ceiling, .step_wait,
        .timeout(timeout_search), .reading_done, .reading,
        .reading_start(search_reading_start), .bias_code(search_code), .state(search_state),
        .waiting(search_waiting), .parked(search_parked), .no_limit, .timed_out(search_timed_out),
        .ceiling_stop
    );

    rx_train train (
        .clk(clk_word), .rst_n(rst_word_n),
        .start(train_start), .forced_mode, .timeout_dcoc, .timeout_slicer0, .timeout_slicer1,
        .timeout_front, .timeout_ctle, .ctle_keep, .ctle_done, .ctle_unmeasured, .trim_done, .search_waiting,
        .search_parked,
        .state(train_state), .zero, .trim_start, .trim_abort, .trim_slicer,
        .trim_front(trim_front_step), .trim_odd,
        .search_start, .search_abort, .search_clear, .forced_bias, .ctle_start, .ctle_abort, .load_ctle,
        .load_dcoc, .load_slicer0, .load_slicer1, .load_front,
        .flag_dcoc, .flag_slicer0, .flag_slicer1, .flag_front, .flag_ctle, .flag_ctle_unmeasured, .locked
    );

    rx_ctle ctle (
        .clk(clk_word), .rst_n(rst_word_n),
        .start(ctle_start), .abort(ctle_abort), .written_code(ctle_zero), .trained_trim(reg_trim_slicer0),
        .held_code(forced_bias ? forced_code : search_code), .step_wait, .error_bits,
        .checker_locked(prbs_locked), .bias_code(ctle_bias), .ctle_code(ctle_trial), .trim_code(ctle_trim),
        .errors(ctle_errors), .result(ctle_result), .unmeasured(ctle_unmeasured), .busy(), .done(ctle_done)
    );

    rx_deser deser (
        .clk_des, .clk_word, .rst_n, .rst_word_n,
        .demux0, .demux1, .word
    );

    rx_prbs prbs (
        .clk(clk_word), .rst_n(rst_word_n),
        .enable(prbs_enable), .prbs31, .word, .clear_errors,
        .pattern, .locked(prbs_locked), .errors(prbs_errors), .error_bits
    );

    // Drive the analog lane, trial trims while a trim step runs
    assign trim_dcoc    = train_state == 4'd1 ? trim_code[5:0] : reg_trim_dcoc;
    assign trim_slicer0 = train_state == 4'd2 ? trim_code[5:0]
                        : train_state == 4'd8 ? ctle_trim : reg_trim_slicer0;
    assign trim_slicer1 = train_state == 4'd3 ? trim_code[5:0] : reg_trim_slicer1;
    assign trim_front   = train_state == 4'd7 ? trim_code : reg_trim_front;
    assign {z1, z0}     = train_state == 4'd8 ? ctle_trial : ctle_zero;

    // Hold code 0 while the front end is trimmed, in forced mode too. A search that restarts
    // lower than its first code must never read lpf below the trimmed level, where the sink
    // would clamp at zero and inflate the second difference.
    assign bias_code = train_state == 4'd7 ? 8'd0 : train_state == 4'd8 ? ctle_bias
                     : forced_bias ? forced_code : search_code;

endmodule
