// Real-number model of the monitor: slew and ground sensors, ring VCO and counter.
// The defaults are the model bench's fit at tt (run model-sensor-tt).
`timescale 1ns / 1ps

module monitor_model #(
    parameter real F0_MHZ         = 519.5,  // ring frequency while its active pair conducts
    parameter real T_FIXED_NS     = 0.295,  // slew freeze, fixed part
    parameter real K_TRAVEL       = 0.300,  // slew freeze per ns of pad travel
    parameter real V_TRIP         = 0.701,  // ground sensor trip (V)
    parameter real T_GROUND_NS    = 9.12,   // ground freeze beyond the time above V_TRIP
    parameter real PULSE_WIDTH_NS = 0.20,   // ground pulse width at half height
    parameter real PULSE_EDGE_NS  = 0.05,   // ground pulse rise and fall
    parameter real TICK_NS        = 0.05    // count output update
) (
    input  logic       slew_en,
    input  logic       ground_en,
    input  logic       run,
    input  logic       preset,
    input  logic       pad,          // monitored pad; every change is one edge
    input  real        pad_travel_ns,  // 10 to 90 % travel of the pad's edges
    input  real        gndi_peak_v,  // peak of the ground pulse under way, 0 between pulses
    output logic [9:0] count         // counter state Q, preset to all ones, one down per cycle
);

    // STATE
    real    phase = 0.0;        // ring cycles since run rose
    real    updated_at = 0.0;   // time up to which phase is integrated
    longint cycles_counted = 0; // whole cycles already taken off count
    real    slew_frozen_from = 0.0, slew_frozen_until = 0.0;
    real    ground_frozen_from = 0.0, ground_frozen_until = 0.0;
    logic   running = 1'b0;
    logic   parking = 1'b0;     // run has fallen, the cycle under way is finishing
    real    park_at = 0.0;      // whole cycle at which the ring parks
    logic   slew_mode = 1'b0, ground_mode = 1'b0;

    initial count = 10'h3ff;

    function automatic real max_of(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    function automatic real min_of(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    // CONDUCTING TIME
    // The ring runs while one enabled pair conducts. It is frozen where the freezes of every
    // enabled pair overlap; a pair that is not enabled never conducts.
    function automatic real conducting_time(input real t0, input real t1);
        real frozen_from, frozen_until;
        if (!running || !(slew_mode || ground_mode) || t1 <= t0)
            return 0.0;
        frozen_from  = t0;
        frozen_until = t1;
        if (slew_mode) begin
            frozen_from  = max_of(frozen_from, slew_frozen_from);
            frozen_until = min_of(frozen_until, slew_frozen_until);
        end
        if (ground_mode) begin
            frozen_from  = max_of(frozen_from, ground_frozen_from);
            frozen_until = min_of(frozen_until, ground_frozen_until);
        end
        return (t1 - t0) - max_of(0.0, frozen_until - frozen_from);
    endfunction

    // PHASE AND COUNT
    // phase = f0 times the conducting time since run rose; count = 1023 - whole cycles (mod 1024)
    task automatic advance;
        real now;
        longint whole;
        now = $realtime;
        phase = phase + F0_MHZ * 1.0e-3 * conducting_time(updated_at, now);
        updated_at = now;
        if (parking && phase >= park_at) begin
            phase = park_at;
            running = 1'b0;
            parking = 1'b0;
        end
        whole = longint'($floor(phase));
        if (preset)
            count = 10'h3ff;
        else
            count = count - 10'(whole - cycles_counted);
        cycles_counted = whole;
    endtask

    // FREEZES
    // A new freeze that starts before the running one ends extends it.
    task automatic freeze_slew(input real length_ns);
        real now;
        now = $realtime;
        if (now > slew_frozen_until)
            slew_frozen_from = now;
        slew_frozen_until = max_of(slew_frozen_until, now + length_ns);
    endtask

    task automatic freeze_ground(input real from_ns, input real length_ns);
        if (from_ns > ground_frozen_until)
            ground_frozen_from = from_ns;
        ground_frozen_until = max_of(ground_frozen_until, from_ns + length_ns);
    endtask

    // SLEW SENSOR
    // t_freeze = t_fixed + k * t_travel for every monitored edge
    always @(pad) begin
        advance();
        if (slew_mode && pad_travel_ns >= 0.0)
            freeze_slew(T_FIXED_NS + K_TRAVEL * pad_travel_ns);
    end

    // GROUND SENSOR
    // A trapezoid of peak A, width W at half height and edges E spends
    // W + E * (1 - 2 * V_TRIP / A) above V_TRIP, starting E * V_TRIP / A after its foot.
    always @(gndi_peak_v) begin
        real time_above;
        advance();
        if (ground_mode && gndi_peak_v > V_TRIP) begin
            time_above = PULSE_WIDTH_NS + PULSE_EDGE_NS * (1.0 - 2.0 * V_TRIP / gndi_peak_v);
            freeze_ground($realtime + PULSE_EDGE_NS * V_TRIP / gndi_peak_v,
                          time_above + T_GROUND_NS);
        end
    end

    // MODES AND RUN
    // Run high starts the ring from its parked state, the same phase in every window. The run
    // gate parks the ring only with stage 1 high, so after run falls the cycle under way
    // finishes, frozen as before, and is counted: a window counts ceil(phase) cycles.
    always @(slew_en, ground_en, run, preset) begin
        advance();
        slew_mode   = (slew_en === 1'b1);
        ground_mode = (ground_en === 1'b1);
        if (run === 1'b1) begin
            if (!running) begin
                phase = 0.0;
                cycles_counted = 0;
                slew_frozen_until = 0.0;
                ground_frozen_until = 0.0;
            end
            running = 1'b1;
            parking = 1'b0;
        end else if (running && !parking) begin
            park_at = $ceil(phase);
            parking = 1'b1;
            advance();
        end
    end

    always #(TICK_NS) advance();

endmodule
