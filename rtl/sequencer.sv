// Runs the idle, slew and ground count windows of the monitor and judges the counts.

module sequencer (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [6:0]        window_cycles,
    input  logic [9:0]        idle_min,
    input  logic [9:0]        idle_max,
    input  logic signed [11:0] slew_min,    // 1/1024 of the idle count
    input  logic signed [11:0] slew_max,
    input  logic signed [11:0] ground_min,
    input  logic signed [11:0] ground_max,
    input  logic [7:0]        slew_offset,  // counts
    input  logic              slew_only,    // idle and slew windows only, no ground check
    input  logic [9:0]        count,        // counter state Q, counts down from all ones
    output logic              slew_en,
    output logic              ground_en,
    output logic              run,
    output logic              preset,
    output logic              toggle_monitored,
    output logic              toggle_all,
    output logic [9:0]        idle_count,
    output logic [9:0]        slew_count,
    output logic [9:0]        ground_count,
    output logic              done,
    output logic              invalid,
    output logic              fail_slew,
    output logic              fail_ground
);

    // WINDOW SCHEDULE
    // Cycle numbers within a window at 10 ns a cycle. The run length is
    // window_length cycles from RUN_ON.
    localparam logic [6:0] MODE_ON     = 7'd0;
    localparam logic [6:0] STIMULUS_ON = 7'd2;
    localparam logic [6:0] PRESET_OFF  = 7'd4;
    localparam logic [6:0] RUN_ON      = 7'd5;
    localparam logic [6:0] MAX_CYCLES  = 7'd73;  // 700 counts in 500 ns stay below 1023

    localparam logic [1:0] WINDOW_IDLE   = 2'd0;
    localparam logic [1:0] WINDOW_SLEW   = 2'd1;
    localparam logic [1:0] WINDOW_GROUND = 2'd2;

    typedef enum logic [1:0] {IDLE, WINDOW, JUDGE} state_t;

    state_t       state;
    logic [1:0]   window;
    logic [6:0]   cycle;
    logic [6:0]   window_length;
    logic         skip_ground;
    logic [2:0]   term;
    logic [1:0]   start_sync;
    logic         start_previous;
    logic         start_edge;

    // START SYNCHRONIZER
    // Reset takes start as high, so a start held high through reset runs no test: only a rise
    // after reset does.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync     <= 2'b11;
            start_previous <= 1'b1;
        end else begin
            start_sync     <= {start_sync[0], start};
            start_previous <= start_sync[1];
        end
    end

    assign start_edge = start_sync[1] && !start_previous;

    // WINDOW TIMING
    logic [6:0] clamped_cycles;
    logic [6:0] run_off;
    logic [6:0] capture;
    logic [6:0] window_end;

    always_comb begin
        if (window_cycles == 7'd0)
            clamped_cycles = 7'd1;
        else if (window_cycles > MAX_CYCLES)
            clamped_cycles = MAX_CYCLES;
        else
            clamped_cycles = window_cycles;
    end

    assign run_off    = RUN_ON + window_length;
    assign capture    = run_off + 7'd2;
    assign window_end = run_off + 7'd3;

    // VERDICT ARITHMETIC
    // Every operand is made signed before use, because a single unsigned
    // operand turns the whole comparison unsigned.
    logic signed [23:0] idle_value;
    logic signed [23:0] slew_scaled;
    logic signed [23:0] ground_scaled;
    logic signed [11:0] limit;
    logic signed [23:0] product;
    logic signed [23:0] scaled;
    logic               below_min;
    logic               above_max;

    assign idle_value    = $signed({14'd0, idle_count});
    assign slew_scaled   = ($signed({14'd0, idle_count}) - $signed({14'd0, slew_count})
                            - $signed({16'd0, slew_offset})) * $signed(24'sd1024);
    assign ground_scaled = ($signed({14'd0, idle_count}) - $signed({14'd0, ground_count}))
                           * $signed(24'sd1024);

    always_comb begin
        case (term)
            3'd0:    limit = slew_min;
            3'd1:    limit = slew_max;
            3'd2:    limit = ground_min;
            default: limit = ground_max;
        endcase
    end

    // The product is registered and compared one cycle later to keep the
    // multiplier and the comparator out of one 10 ns path.
    assign scaled    = (term <= 3'd2) ? slew_scaled : ground_scaled;
    assign below_min = scaled < product;
    assign above_max = scaled > product;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            window           <= WINDOW_IDLE;
            cycle            <= 7'd0;
            window_length    <= 7'd1;
            skip_ground      <= 1'b0;
            term             <= 3'd0;
            product          <= 24'sd0;
            slew_en          <= 1'b0;
            ground_en        <= 1'b0;
            run              <= 1'b0;
            preset           <= 1'b0;
            toggle_monitored <= 1'b0;
            toggle_all       <= 1'b0;
            idle_count       <= 10'd0;
            slew_count       <= 10'd0;
            ground_count     <= 10'd0;
            done             <= 1'b0;
            invalid          <= 1'b0;
            fail_slew        <= 1'b0;
            fail_ground      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge) begin
                        state         <= WINDOW;
                        window        <= WINDOW_IDLE;
                        cycle         <= 7'd0;
                        window_length <= clamped_cycles;
                        skip_ground   <= slew_only;
                        idle_count    <= 10'd0;
                        slew_count    <= 10'd0;
                        ground_count  <= 10'd0;
                        done          <= 1'b0;
                        invalid       <= 1'b0;
                        fail_slew     <= 1'b0;
                        fail_ground   <= 1'b0;
                    end
                end

                WINDOW: begin
                    cycle <= cycle + 7'd1;

                    if (cycle == MODE_ON) begin
                        slew_en   <= (window != WINDOW_GROUND);
                        ground_en <= (window == WINDOW_GROUND);
                    end

                    if (cycle == STIMULUS_ON) begin
                        toggle_monitored <= (window == WINDOW_SLEW);
                        toggle_all       <= (window == WINDOW_GROUND);
                        preset           <= 1'b1;
                    end

                    if (cycle == PRESET_OFF)
                        preset <= 1'b0;

                    if (cycle == RUN_ON)
                        run <= 1'b1;

                    if (cycle == run_off)
                        run <= 1'b0;

                    // The cycle count is 1023 - Q, which is ~Q in ten bits.
                    if (cycle == capture) begin
                        case (window)
                            WINDOW_IDLE: idle_count   <= ~count;
                            WINDOW_SLEW: slew_count   <= ~count;
                            default:     ground_count <= ~count;
                        endcase
                    end

                    if (cycle == window_end) begin
                        slew_en          <= 1'b0;
                        ground_en        <= 1'b0;
                        toggle_monitored <= 1'b0;
                        toggle_all       <= 1'b0;
                        cycle            <= 7'd0;
                        if (window == WINDOW_GROUND || (window == WINDOW_SLEW && skip_ground)) begin
                            state <= JUDGE;
                            term  <= 3'd0;
                        end else begin
                            window <= window + 2'd1;
                        end
                    end
                end

                // Terms 0 to 3 load the products of slew_min, slew_max,
                // ground_min and ground_max with the idle count. Terms 1 to 4
                // compare the product loaded one cycle earlier. A range with
                // min above max is failed outright, because with an idle count
                // of 0 both products are 0 and a difference of 0 would pass.
                // A test without the ground window judges no ground range, but
                // an invalid idle count still raises both fails.
                JUDGE: begin
                    term    <= term + 3'd1;
                    product <= limit * idle_value;

                    case (term)
                        3'd0: begin
                            if (idle_count < idle_min || idle_count > idle_max) begin
                                invalid     <= 1'b1;
                                fail_slew   <= 1'b1;
                                fail_ground <= 1'b1;
                            end
                            if (slew_min > slew_max)
                                fail_slew <= 1'b1;
                            if (ground_min > ground_max && !skip_ground)
                                fail_ground <= 1'b1;
                        end
                        3'd1: if (below_min) fail_slew <= 1'b1;
                        3'd2: if (above_max) fail_slew <= 1'b1;
                        3'd3: if (below_min && !skip_ground) fail_ground <= 1'b1;
                        default: begin
                            if (above_max && !skip_ground)
                                fail_ground <= 1'b1;
                            state <= IDLE;
                            done  <= 1'b1;
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
