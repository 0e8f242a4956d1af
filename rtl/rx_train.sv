// Lane training sequencer

module rx_train (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        forced_mode,
    input  logic [23:0] timeout_dcoc,
    input  logic [23:0] timeout_slicer0,
    input  logic [23:0] timeout_slicer1,
    input  logic [23:0] timeout_front,
    input  logic [23:0] timeout_ctle,
    input  logic        ctle_keep,
    input  logic        ctle_done,
    input  logic        ctle_unmeasured,
    input  logic        trim_done,
    input  logic        search_waiting,
    input  logic        search_parked,
    output logic [3:0]  state,
    output logic        zero,
    output logic        trim_start,
    output logic        trim_abort,
    output logic        trim_slicer,
    output logic        trim_front,
    output logic        trim_odd,
    output logic        search_start,
    output logic        search_abort,
    output logic        search_clear,
    output logic        forced_bias,
    output logic        ctle_start,
    output logic        ctle_abort,
    output logic        load_ctle,
    output logic        load_dcoc,
    output logic        load_slicer0,
    output logic        load_slicer1,
    output logic        load_front,
    output logic        flag_dcoc,
    output logic        flag_slicer0,
    output logic        flag_slicer1,
    output logic        flag_front,
    output logic        flag_ctle,
    output logic        flag_ctle_unmeasured,
    output logic        locked
);

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] DCOC    = 4'd1;
    localparam logic [3:0] SLICER0 = 4'd2;
    localparam logic [3:0] SLICER1 = 4'd3;
    localparam logic [3:0] SEARCH  = 4'd4;
    localparam logic [3:0] LOCKED  = 4'd5;
    localparam logic [3:0] HALTED  = 4'd6;
    localparam logic [3:0] FRONT   = 4'd7;
    localparam logic [3:0] CTLE    = 4'd8;

    logic [23:0] elapsed;
    logic [23:0] step_timeout;
    logic        trimming;
    logic        was_forced;
    logic        forced_entered;
    logic        forced_left;

    // Release zero for the front-end trim, which reads the closed loop
    assign trimming     = state == DCOC || state == FRONT || state == SLICER0 || state == SLICER1;
    assign zero         = state == DCOC || state == SLICER0 || state == SLICER1;
    assign trim_slicer  = state == SLICER0 || state == SLICER1;
    assign trim_front   = state == FRONT;
    assign trim_odd     = state == SLICER1;
    assign step_timeout = state == DCOC ? timeout_dcoc
                        : state == FRONT ? timeout_front
                        : state == SLICER0 ? timeout_slicer0 : timeout_slicer1;
    assign locked       = state == LOCKED;

    // Forced mode entered during the search or the CTLE step, or left during the CTLE step or after lock
    assign forced_entered = forced_mode && !was_forced && (state == SEARCH || state == CTLE);
    assign forced_left    = !forced_mode && was_forced && (state == CTLE || state == LOCKED);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state        <= IDLE;
            elapsed      <= 24'd0;
            trim_start   <= 1'b0;
            trim_abort   <= 1'b0;
            search_start <= 1'b0;
            search_abort <= 1'b0;
            search_clear <= 1'b0;
            forced_bias  <= 1'b0;
            was_forced   <= 1'b0;
            ctle_start   <= 1'b0;
            ctle_abort   <= 1'b0;
            load_ctle    <= 1'b0;
            load_dcoc    <= 1'b0;
            load_slicer0 <= 1'b0;
            load_slicer1 <= 1'b0;
            load_front   <= 1'b0;
            flag_dcoc    <= 1'b0;
            flag_slicer0 <= 1'b0;
            flag_slicer1 <= 1'b0;
            flag_front   <= 1'b0;
            flag_ctle    <= 1'b0;
            flag_ctle_unmeasured <= 1'b0;
        end else begin
            trim_start   <= 1'b0;
            trim_abort   <= 1'b0;
            search_start <= 1'b0;
            search_clear <= 1'b0;
            forced_bias  <= forced_mode;
            was_forced   <= forced_mode;
            ctle_start   <= 1'b0;
            ctle_abort   <= 1'b0;
            load_ctle    <= 1'b0;
            load_dcoc    <= 1'b0;
            load_slicer0 <= 1'b0;
            load_slicer1 <= 1'b0;
            load_front   <= 1'b0;

            // Stop the search on entering forced mode, so that search_wait reads 1 only while
            // the bias is the search's code
            search_abort <= forced_mode && !was_forced;

            // Restart from any state, stopping the search and the CTLE step and clearing every
            // step's flags
            if (start) begin
                state        <= DCOC;
                elapsed      <= 24'd0;
                trim_start   <= 1'b1;
                trim_abort   <= 1'b0;
                search_clear <= 1'b1;
                ctle_abort   <= 1'b1;
                flag_dcoc    <= 1'b0;
                flag_slicer0 <= 1'b0;
                flag_slicer1 <= 1'b0;
                flag_front   <= 1'b0;
                flag_ctle    <= 1'b0;
                flag_ctle_unmeasured <= 1'b0;

            // Search again from the start code on leaving forced mode. The bias stays at the
            // forced code until the search has taken its start, so it never shows the search's
            // stale code.
            end else if (forced_left) begin
                state                <= SEARCH;
                search_start         <= 1'b1;
                forced_bias          <= 1'b1;
                ctle_abort           <= state == CTLE;
                flag_ctle_unmeasured <= 1'b0;

            // Stop the search or the CTLE step on entering forced mode, and try the CTLE codes at
            // the forced code as a training in forced mode does
            end else if (forced_entered) begin
                state                <= ctle_keep ? LOCKED : CTLE;
                ctle_start           <= !ctle_keep;
                ctle_abort           <= ctle_keep && state == CTLE;
                elapsed              <= 24'd0;
                flag_ctle_unmeasured <= 1'b0;
            end else if (trimming) begin
                elapsed <= elapsed + 24'd1;

                // Halt on the step's own time-out
                if (elapsed >= step_timeout) begin
                    state      <= HALTED;
                    trim_abort <= 1'b1;
                    case (state)
                        DCOC:    flag_dcoc    <= 1'b1;
                        FRONT:   flag_front   <= 1'b1;
                        SLICER0: flag_slicer0 <= 1'b1;
                        default: flag_slicer1 <= 1'b1;
                    endcase

                // Keep the result and move on. A done in the cycle of a start belongs to the
                // plan that the start replaced.
                end else if (trim_done && !trim_start) begin
                    elapsed <= 24'd0;
                    case (state)
                        DCOC: begin
                            load_dcoc  <= 1'b1;
                            state      <= FRONT;
                            trim_start <= 1'b1;
                        end
                        FRONT: begin
                            load_front <= 1'b1;
                            state      <= SLICER0;
                            trim_start <= 1'b1;
                        end
                        SLICER0: begin
                            load_slicer0 <= 1'b1;
                            state        <= SLICER1;
                            trim_start   <= 1'b1;
                        end
                        default: begin
                            load_slicer1 <= 1'b1;
                            if (forced_mode) begin
                                state      <= ctle_keep ? LOCKED : CTLE;
                                ctle_start <= !ctle_keep;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end
                    endcase
                end
            // Skip the cycle in which the search takes its start
            end else if (state == SEARCH && !search_start) begin
                if (search_waiting) begin
                    state      <= ctle_keep ? LOCKED : CTLE;
                    ctle_start <= !ctle_keep;
                    elapsed    <= 24'd0;
                end else if (search_parked) begin
                    state <= HALTED;
                end

            // Try the CTLE codes at the searched bias, within their own time-out
            end else if (state == CTLE) begin
                elapsed <= elapsed + 24'd1;
                if (elapsed >= timeout_ctle) begin
                    state      <= HALTED;
                    ctle_abort <= 1'b1;
                    flag_ctle  <= 1'b1;
                // Keep the written code and flag it when the step measured nothing
                end else if (ctle_done) begin
                    load_ctle            <= !ctle_unmeasured;
                    flag_ctle_unmeasured <= ctle_unmeasured;
                    state                <= LOCKED;
                end
            end
        end
    end

endmodule
