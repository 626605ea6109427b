`timescale 1ns / 1ps

module sequencer_tb;

    // SEQUENCER
    logic               clk = 1'b0;
    logic               rst_n;
    logic               start = 1'b0;
    logic [6:0]         window_cycles;
    logic [9:0]         idle_min;
    logic [9:0]         idle_max;
    logic signed [11:0] slew_min;
    logic signed [11:0] slew_max;
    logic signed [11:0] ground_min;
    logic signed [11:0] ground_max;
    logic [7:0]         slew_offset;
    logic               slew_only;
    logic [9:0]         count;

    logic               slew_en;
    logic               ground_en;
    logic               run;
    logic               preset;
    logic               toggle_monitored;
    logic               toggle_all;
    logic [9:0]         idle_count;
    logic [9:0]         slew_count;
    logic [9:0]         ground_count;
    logic               done;
    logic               invalid;
    logic               fail_slew;
    logic               fail_ground;

    always #5 clk = ~clk;

    sequencer dut (.*);

    // STIMULUS
    localparam real HALF_PERIOD_NS   = 1.15;  // 2.3 ns stimulus period
    localparam real PULSE_NS         = 0.3;
    localparam real STIMULUS_LEAD_NS = 30.0;
    localparam real NOMINAL_TRAVEL   = 0.25;  // 16 mA driver on 5 pF at tt, 0.248 ns (run driver-corners)

    logic pad = 1'b0;
    real  pad_travel_ns = NOMINAL_TRAVEL;
    real  gndi_peak_v = 0.0;
    real  pulse_amplitude = 0.0;

    always begin
        wait (toggle_monitored || toggle_all);
        while (toggle_monitored || toggle_all) begin
            #(HALF_PERIOD_NS);
            if (toggle_monitored || toggle_all)
                pad = ~pad;
        end
    end

    always @(pad)
        if (toggle_all) begin
            gndi_peak_v = pulse_amplitude;
            #(PULSE_NS) gndi_peak_v = 0.0;
        end

    // MODELS
    // Every instance sees the same controls and stimulus and differs from the others in F0_MHZ
    // only. Each rate gives a whole count plus one half in 500 ns, so that the whole cycles
    // that the model counts are never in doubt.
    localparam int DEAD     = 0;
    localparam int LOW      = 1;
    localparam int MID      = 2;
    localparam int MID_FAST = 3;
    localparam int HIGH     = 4;
    localparam int FASTEST  = 5;

    logic [9:0] count_dead, count_low, count_mid, count_mid_fast, count_high, count_fastest;

    monitor_model #(.F0_MHZ(0.0)) dead (
        .slew_en, .ground_en, .run, .preset, .pad, .pad_travel_ns, .gndi_peak_v, .count(count_dead));
    monitor_model #(.F0_MHZ(299.0)) low (
        .slew_en, .ground_en, .run, .preset, .pad, .pad_travel_ns, .gndi_peak_v, .count(count_low));
    monitor_model #(.F0_MHZ(599.0)) mid (
        .slew_en, .ground_en, .run, .preset, .pad, .pad_travel_ns, .gndi_peak_v, .count(count_mid));
    monitor_model #(.F0_MHZ(601.0)) mid_fast (  // one count above mid
        .slew_en, .ground_en, .run, .preset, .pad, .pad_travel_ns, .gndi_peak_v, .count(count_mid_fast));
    monitor_model #(.F0_MHZ(899.0)) high (
        .slew_en, .ground_en, .run, .preset, .pad, .pad_travel_ns, .gndi_peak_v, .count(count_high));
    monitor_model #(.F0_MHZ(1399.0)) fastest (  // idle_max's rate, 700 counts
        .slew_en, .ground_en, .run, .preset, .pad, .pad_travel_ns, .gndi_peak_v, .count(count_fastest));

    function automatic real f0_of(input int index);
        case (index)
            DEAD:     return dead.F0_MHZ;
            LOW:      return low.F0_MHZ;
            MID:      return mid.F0_MHZ;
            MID_FAST: return mid_fast.F0_MHZ;
            HIGH:     return high.F0_MHZ;
            default:  return fastest.F0_MHZ;
        endcase
    endfunction

    // COUNT READ-OUT
    // Each window's count comes from the instance in source[window]. The sequencer sees it only
    // from 15 to 25 ns after run falls and a scrambled count at every other time, so a capture on
    // any cycle but the one 20 ns after run falls reads a wrong value.
    int         source [3];
    int         source_now;
    logic [9:0] model_count;
    logic       read_open = 1'b0;

    always @* begin
        case (source_now)
            DEAD:     model_count = count_dead;
            LOW:      model_count = count_low;
            MID:      model_count = count_mid;
            MID_FAST: model_count = count_mid_fast;
            HIGH:     model_count = count_high;
            default:  model_count = count_fastest;
        endcase
    end

    assign count = read_open ? model_count : model_count ^ 10'h2aa;

    // CHECKS
    string case_name = "reset";
    int    checks = 0;
    int    failures = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s (%0.3f ns)", case_name, message, $realtime);
        end
    endtask

    // Icarus reports a concatenation inside $isunknown as unknown, so the inputs and outputs are
    // gathered into vectors first.
    logic [39:0] outputs;
    assign outputs = {slew_en, ground_en, run, preset, toggle_monitored, toggle_all,
                      idle_count, slew_count, ground_count,
                      done, invalid, fail_slew, fail_ground};

    logic [94:0] inputs;
    assign inputs = {start, window_cycles, idle_min, idle_max, slew_min, slew_max,
                     ground_min, ground_max, slew_offset, slew_only, count};

    logic [39:0] unknown_mask = '0;

    task automatic note_unknown_outputs();
        for (int i = 0; i < 40; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_mask[i] = 1'b1;
    endtask

    function automatic int unknown_outputs();
        int total = 0;
        for (int i = 0; i < 40; i++)
            total += unknown_mask[i];
        return total;
    endfunction

    // EXPECTED COUNTS
    // The ring's phase is F0 times the time it runs, and it stands still while a freeze of the
    // enabled sensor lasts. A slew freeze of T_FIXED_NS + K_TRAVEL * travel starts at each pad
    // edge. A ground pulse above V_TRIP freezes the ring from PULSE_EDGE_NS * V_TRIP / A after its
    // foot, for its time above the trip plus T_GROUND_NS. Freezes that overlap merge, and the
    // model drops any freeze under way when run rises. The instances share every parameter but
    // F0_MHZ, so mid's are read.
    realtime edges [$];  // stimulus edges while run is high

    function automatic real frozen_ns(input realtime rise, input realtime fall,
                                      input real delay_ns, input real length_ns);
        real total;
        real covered;
        real first;
        real last;
        total = 0.0;
        covered = rise;
        foreach (edges[i]) begin
            first = edges[i] + delay_ns;
            last = first + length_ns;
            if (first < covered)
                first = covered;
            if (last > fall)
                last = fall;
            if (last > first)
                total += last - first;
            if (last > covered)
                covered = last;
        end
        return total;
    endfunction

    function automatic real predicted_phase(input int index, input bit slew_mode, input bit ground_mode,
                                            input realtime rise, input realtime fall);
        real frozen;
        real amplitude;
        frozen = 0.0;
        amplitude = pulse_amplitude;
        if (!slew_mode && !ground_mode)
            return 0.0;
        if (slew_mode)
            frozen = frozen_ns(rise, fall, 0.0, mid.T_FIXED_NS + mid.K_TRAVEL * pad_travel_ns);
        else if (amplitude > mid.V_TRIP)
            frozen = frozen_ns(rise, fall, mid.PULSE_EDGE_NS * mid.V_TRIP / amplitude,
                               mid.PULSE_WIDTH_NS + mid.PULSE_EDGE_NS * (1.0 - 2.0 * mid.V_TRIP / amplitude)
                               + mid.T_GROUND_NS);
        return f0_of(index) * 1.0e-3 * (fall - rise - frozen);
    endfunction

    // Relative slew difference that the sequencer judges, (idle - slew - offset) * 1024 / idle,
    // for a window of window_ns with the mean edge rate. One edge more or less moves it by under
    // one unit at the model's defaults, small against the margins below.
    function automatic real relative_slew(input int index, input real travel, input int offset,
                                          input real window_ns);
        real idle_phase;
        real slew_phase;
        idle_phase = f0_of(index) * 1.0e-3 * window_ns;
        slew_phase = f0_of(index) * 1.0e-3
                     * (window_ns - window_ns / HALF_PERIOD_NS * (mid.T_FIXED_NS + mid.K_TRAVEL * travel));
        return (idle_phase - slew_phase - offset) * 1024.0 / idle_phase;
    endfunction

    function automatic int idle_of(input int index);
        return $rtoi($ceil(f0_of(index) * 1.0e-3 * 10.0 * window_cycles));
    endfunction

    // WINDOW RECORD
    // Edges are stamped as they happen and judged when run rises or falls.
    realtime    mode_rise;
    realtime    stimulus_rise;
    realtime    preset_rise;
    realtime    preset_fall;
    realtime    run_rise;
    realtime    run_fall;
    bit         slew_mode;
    bit         ground_mode;
    int         window_index = -1;
    int         run_rises = 0;
    int         expected_run_cycles = 50;
    int         model_cycles [3];  // 1023 - Q of the model when run has fallen
    bit         ground_seen = 1'b0;

    always @(pad)
        if (run === 1'b1)
            edges.push_back($realtime);

    always @(posedge slew_en or posedge ground_en) mode_rise = $realtime;
    always @(posedge ground_en) ground_seen = 1'b1;
    always @(posedge toggle_monitored or posedge toggle_all) stimulus_rise = $realtime;
    always @(posedge preset) preset_rise = $realtime;
    always @(negedge preset) preset_fall = $realtime;

    always @(posedge run) begin
        run_rise = $realtime;
        run_rises++;
        edges.delete();
        slew_mode = slew_en;
        ground_mode = ground_en;
        if (window_index < 2)
            window_index++;
        source_now = source[window_index];

        check(slew_en !== ground_en, "exactly one mode is selected during run");
        check(run_rise - mode_rise >= 50.0,
              $sformatf("mode leads run by %0.1f ns", run_rise - mode_rise));
        check(!preset && preset_fall < run_rise, "preset is released before run rises");
        check(preset_fall - preset_rise == 20.0,
              $sformatf("preset is high for %0.1f ns", preset_fall - preset_rise));
        case (window_index)
            0: check(slew_en && !toggle_monitored && !toggle_all, "idle window is quiet, slew mode");
            1: check(slew_en && toggle_monitored && !toggle_all, "slew window toggles the monitored buffer");
            default: check(ground_en && toggle_all, "ground window toggles every buffer");
        endcase
        if (window_index != 0)
            check(run_rise - stimulus_rise == STIMULUS_LEAD_NS,
                  $sformatf("stimulus leads run by %0.1f ns", run_rise - stimulus_rise));
    end

    // After run falls the model finishes the cycle under way, which takes at most 3.4 ns at the
    // slowest rate here, so its count is read 5 ns later. It must equal the phase from the
    // equations rounded up, or rounded down where a freeze still holds the ring at the read.
    // A phase within 1e-3 of a whole number must give that number.
    always @(negedge run) begin
        if (rst_n === 1'b1 && window_index >= 0) begin
            real phase;
            int  low_cycles;
            int  high_cycles;

            run_fall = $realtime;
            check(run_fall - run_rise == 10.0 * expected_run_cycles,
                  $sformatf("run is high for %0.1f ns, expected %0d cycles",
                            run_fall - run_rise, expected_run_cycles));

            #5;
            model_cycles[window_index] = 1023 - model_count;
            phase = predicted_phase(source_now, slew_mode, ground_mode, run_rise, run_fall);
            low_cycles = $rtoi($floor(phase + 1.0e-3)) % 1024;
            high_cycles = $rtoi($ceil(phase - 1.0e-3)) % 1024;
            check(model_cycles[window_index] == low_cycles || model_cycles[window_index] == high_cycles,
                  $sformatf("window %0d: model counts %0d cycles, equations give a phase of %0.4f",
                            window_index, model_cycles[window_index], phase));

            #10 read_open = 1'b1;
            #10 read_open = 1'b0;
        end
    end

    // Captured values change exactly on the capture edge, 20 ns after run falls.
    always @(idle_count or slew_count or ground_count)
        if (rst_n === 1'b1 && (idle_count | slew_count | ground_count) != 10'd0)
            check($realtime - run_fall == 20.0,
                  $sformatf("count captured %0.1f ns after run falls", $realtime - run_fall));

    always @(negedge slew_en or negedge ground_en or negedge toggle_monitored or negedge toggle_all) begin
        if (rst_n === 1'b1) begin
            check(!run && $realtime - run_fall > 20.0, "mode and stimulus drop after the capture");
            if (toggle_monitored || toggle_all)
                check(slew_en || ground_en, "stimulus never runs without a mode");
        end
    end

    // SETTINGS
    // The function bench's settings, with every window read from mid at nominal travel and no
    // ground pulse.
    task automatic function_settings();
        window_cycles = 7'd50;
        idle_min = 10'd120;
        idle_max = 10'd700;
        slew_min = 12'sd120;
        slew_max = 12'sd520;
        ground_min = -12'sd16;
        ground_max = 12'sd16;
        slew_offset = 8'd16;
        slew_only = 1'b0;
        pad_travel_ns = NOMINAL_TRAVEL;
        pulse_amplitude = 0.0;
        source = '{MID, MID, MID};
        source_now = MID;
    endtask

    // The slew range set for the nominal part is centred on its relative difference and reaches
    // half way to that of a 10 % faster and a 10 % slower edge. At the model's defaults half a
    // step is about 11 units, against at most about 5 from the floor of the idle and slew counts
    // at an idle count of 300.
    task automatic nominal_range(input int index);
        real window_ns;
        real fast;
        real nominal;
        real slow;
        window_ns = 10.0 * window_cycles;
        fast = relative_slew(index, 0.9 * NOMINAL_TRAVEL, slew_offset, window_ns);
        nominal = relative_slew(index, NOMINAL_TRAVEL, slew_offset, window_ns);
        slow = relative_slew(index, 1.1 * NOMINAL_TRAVEL, slew_offset, window_ns);
        slew_min = 12'(int'((fast + nominal) / 2.0));
        slew_max = 12'(int'((nominal + slow) / 2.0));
    endtask

    // VERDICTS
    // The sequencer's rule, from the settings table, applied to the model's own counts.
    task automatic judge(input int idle, input int slew, input int ground,
                         output bit want_invalid, output bit want_slew, output bit want_ground);
        int slew_difference;
        int ground_difference;
        slew_difference = (idle - slew - int'(slew_offset)) * 1024;
        ground_difference = (idle - ground) * 1024;
        want_invalid = idle < int'(idle_min) || idle > int'(idle_max);
        want_slew = want_invalid || slew_min > slew_max
                    || slew_difference < int'(slew_min) * idle
                    || slew_difference > int'(slew_max) * idle;
        want_ground = want_invalid
                      || (!slew_only && (ground_min > ground_max
                                         || ground_difference < int'(ground_min) * idle
                                         || ground_difference > int'(ground_max) * idle));
    endtask

    // CASE RUNNER
    task automatic run_case(input string name, input bit want_invalid, input bit want_slew,
                            input bit want_ground);
        bit rule_invalid;
        bit rule_slew;
        bit rule_ground;
        bit finished;
        int windows;

        case_name = name;
        window_index = -1;
        ground_seen = 1'b0;
        model_cycles = '{0, 0, 0};
        expected_run_cycles = (window_cycles == 0) ? 1 : (window_cycles > 73) ? 73 : window_cycles;

        @(negedge clk);
        start = 1'b1;
        repeat (4) @(negedge clk);
        check(!done, "done falls after start");
        start = 1'b0;

        finished = 1'b0;
        fork
            begin : watchdog
                repeat (1000) @(posedge clk);
            end
            begin
                @(posedge done);
                finished = 1'b1;
            end
        join_any
        disable fork;
        check(finished, "sequence finishes within 1000 cycles");
        #1;

        note_unknown_outputs();
        check(!$isunknown(outputs), "outputs known when done");
        windows = window_index + 1;
        if (slew_only) begin
            check(windows == 2, $sformatf("idle and slew windows run, saw %0d", windows));
            check(!ground_seen, "ground mode never selected without the ground window");
        end else begin
            check(windows == 3, $sformatf("three windows run, saw %0d", windows));
        end
        check(idle_count == model_cycles[0],
              $sformatf("idle count %0d, model %0d", idle_count, model_cycles[0]));
        check(slew_count == model_cycles[1],
              $sformatf("slew count %0d, model %0d", slew_count, model_cycles[1]));
        check(ground_count == model_cycles[2],
              $sformatf("ground count %0d, model %0d", ground_count, model_cycles[2]));
        check(!slew_en && !ground_en && !run && !preset && !toggle_monitored && !toggle_all,
              "controls are low when done");

        // A case whose model counts do not give its verdicts by the rule tests nothing, so that is
        // a failure too.
        judge(model_cycles[0], model_cycles[1], model_cycles[2], rule_invalid, rule_slew, rule_ground);
        check(rule_invalid == want_invalid && rule_slew == want_slew && rule_ground == want_ground,
              $sformatf("model counts %0d %0d %0d give invalid %b fail_slew %b fail_ground %b by the rule, case expects %b %b %b",
                        model_cycles[0], model_cycles[1], model_cycles[2],
                        rule_invalid, rule_slew, rule_ground, want_invalid, want_slew, want_ground));
        check(invalid === want_invalid && fail_slew === want_slew && fail_ground === want_ground,
              $sformatf("verdicts invalid %b fail_slew %b fail_ground %b, expected %b %b %b",
                        invalid, fail_slew, fail_ground, want_invalid, want_slew, want_ground));
    endtask

    // TESTS
    initial begin
        int    range_sources [2];
        string idle_name;
        int    nominal_cycles [3];
        int    difference;
        int    rises;

        // Reset
        // Every input is known from time 0. rst_n goes from unknown to low so that the
        // asynchronous reset sees a falling edge.
        function_settings();
        #1 rst_n = 1'b0;
        #1;
        check(!$isunknown(inputs), "every input known in reset");
        note_unknown_outputs();
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check(!$isunknown(inputs), "every input known after reset");
        note_unknown_outputs();
        check(slew_en === 1'b0, "slew_en low after reset");
        check(ground_en === 1'b0, "ground_en low after reset");
        check(run === 1'b0, "run low after reset");
        check(preset === 1'b0, "preset low after reset");
        check(toggle_monitored === 1'b0, "toggle_monitored low after reset");
        check(toggle_all === 1'b0, "toggle_all low after reset");
        check(idle_count === 10'd0, "idle_count 0 after reset");
        check(slew_count === 10'd0, "slew_count 0 after reset");
        check(ground_count === 10'd0, "ground_count 0 after reset");
        check(done === 1'b0, "done low after reset");
        check(invalid === 1'b0, "invalid low after reset");
        check(fail_slew === 1'b0, "fail_slew low after reset");
        check(fail_ground === 1'b0, "fail_ground low after reset");

        // Normal tests at three idle counts
        function_settings();
        source = '{LOW, LOW, LOW};
        run_case("nominal_150", 0, 0, 0);
        source = '{MID, MID, MID};
        run_case("nominal_300", 0, 0, 0);
        foreach (model_cycles[i])
            nominal_cycles[i] = model_cycles[i];
        repeat (20) @(posedge clk);
        check(done, "done holds until the next start");
        source = '{HIGH, HIGH, HIGH};
        run_case("nominal_450", 0, 0, 0);

        // Slew range set for the nominal part
        range_sources = '{MID, HIGH};
        foreach (range_sources[i]) begin
            function_settings();
            source = '{range_sources[i], range_sources[i], range_sources[i]};
            idle_name = $sformatf("%0d", idle_of(range_sources[i]));
            nominal_range(range_sources[i]);
            run_case({"nominal_part_", idle_name}, 0, 0, 0);
            pad_travel_ns = 1.1 * NOMINAL_TRAVEL;
            run_case({"slow_edge_", idle_name}, 0, 1, 0);
            pad_travel_ns = 0.9 * NOMINAL_TRAVEL;
            run_case({"fast_edge_", idle_name}, 0, 1, 0);
        end
        function_settings();
        nominal_range(MID);
        slew_only = 1'b1;
        pad_travel_ns = 1.1 * NOMINAL_TRAVEL;
        run_case("slow_edge_slew_only", 0, 1, 0);

        // Ground pulses
        function_settings();
        pulse_amplitude = 0.3;
        case_name = "ground_0v3";
        check(pulse_amplitude < mid.V_TRIP, $sformatf("0.3 V lies below the model's trip of %0.3f V", mid.V_TRIP));
        run_case("ground_0v3", 0, 0, 0);
        pulse_amplitude = 0.9;
        case_name = "ground_0v9";
        check(pulse_amplitude > mid.V_TRIP, $sformatf("0.9 V lies above the model's trip of %0.3f V", mid.V_TRIP));
        run_case("ground_0v9", 0, 0, 1);

        // Ranges of one value
        // Both differences land exactly on their range, which must pass. The offset takes the
        // slew difference of case nominal_300 down to a multiple of 75 counts, because
        // 75 * 1024 / 300 is a whole number.
        function_settings();
        difference = nominal_cycles[0] - nominal_cycles[1];
        slew_offset = 8'(difference % 75);
        slew_min = 12'((difference - difference % 75) * 1024 / nominal_cycles[0]);
        slew_max = slew_min;
        ground_min = 12'sd0;
        ground_max = 12'sd0;
        run_case("ranges_of_one_value", 0, 0, 0);

        // Dead ring
        function_settings();
        source = '{DEAD, DEAD, DEAD};
        run_case("dead_ring", 1, 1, 1);
        check(idle_count == 10'd0, "dead ring gives an idle count of 0");
        idle_min = 10'd0;
        slew_min = 12'sd100;
        slew_max = 12'sd50;
        ground_min = 12'sd5;
        ground_max = -12'sd5;
        run_case("dead_ring_reversed_ranges", 0, 1, 1);

        // Window length clamp
        function_settings();
        window_cycles = 7'd0;
        run_case("empty_window", 1, 1, 1);
        window_cycles = 7'd100;
        run_case("long_window", 0, 0, 0);
        window_cycles = 7'd127;
        run_case("long_window_127", 0, 0, 0);
        // The clamp keeps idle_max's rate below the counter's wrap: 1022 cycles in 730 ns.
        window_cycles = 7'd100;
        source = '{FASTEST, FASTEST, FASTEST};
        run_case("long_window_fastest", 1, 1, 1);
        check(idle_count > 10'd1000, $sformatf("no wrap at idle_max's rate, idle count %0d", idle_count));

        // Reversed ranges
        function_settings();
        slew_min = 12'sd520;
        slew_max = 12'sd120;
        run_case("slew_range_reversed", 0, 1, 0);
        slew_min = -12'sd520;
        slew_max = 12'sd520;
        run_case("slew_range_from_negative", 0, 0, 0);
        function_settings();
        ground_min = 12'sd16;
        ground_max = -12'sd16;
        run_case("ground_range_reversed", 0, 0, 1);
        function_settings();
        idle_min = 10'd700;
        idle_max = 10'd120;
        run_case("idle_range_reversed", 1, 1, 1);

        // Ground count above idle
        function_settings();
        source = '{MID, MID, MID_FAST};
        run_case("ground_above_idle", 0, 0, 0);
        check(ground_count == idle_count + 10'd1,
              $sformatf("ground count %0d one above idle %0d", ground_count, idle_count));
        ground_min = 12'sd0;
        run_case("ground_above_idle_min_0", 0, 0, 1);

        // Slew offset
        // slew_max sits half way between the relative difference with and without the offset
        // of 16 counts, about 27 units from each at an idle count of 300.
        function_settings();
        slew_min = 12'sd0;
        slew_max = 12'(int'(relative_slew(MID, NOMINAL_TRAVEL, 0, 500.0)
                            - 8.0 * 1024.0 / (f0_of(MID) * 0.5)));
        run_case("slew_offset_16", 0, 0, 0);
        slew_offset = 8'd0;
        run_case("slew_offset_0", 0, 1, 0);

        // Idle limits
        function_settings();
        source = '{LOW, LOW, LOW};
        idle_min = 10'(idle_of(LOW));
        run_case("idle_at_min", 0, 0, 0);
        idle_min = 10'(idle_of(LOW) + 1);
        run_case("idle_below_min", 1, 1, 1);
        function_settings();
        source = '{LOW, LOW, LOW};
        idle_max = 10'(idle_of(LOW));
        run_case("idle_at_max", 0, 0, 0);
        idle_max = 10'(idle_of(LOW) - 1);
        run_case("idle_above_max", 1, 1, 1);

        // Idle and slew windows only
        function_settings();
        slew_only = 1'b1;
        run_case("slew_only", 0, 0, 0);
        pulse_amplitude = 0.9;
        run_case("slew_only_ground_pulses", 0, 0, 0);
        pulse_amplitude = 0.0;
        ground_min = 12'sd16;
        ground_max = -12'sd16;
        run_case("slew_only_ground_reversed", 0, 0, 0);
        source = '{DEAD, DEAD, DEAD};
        run_case("slew_only_dead_ring", 1, 1, 1);
        function_settings();
        slew_only = 1'b1;
        ground_min = 12'sd1100;
        ground_max = 12'sd2047;
        run_case("slew_only_ground_range_high", 0, 0, 0);
        function_settings();
        run_case("three_windows_again", 0, 0, 0);

        // Start held high
        // One rising start runs one test, however long start stays high.
        function_settings();
        case_name = "start_held";
        window_index = -1;
        @(negedge clk);
        start = 1'b1;
        fork
            repeat (1000) @(posedge clk);
            @(posedge done);
        join_any
        disable fork;
        rises = run_rises;
        repeat (300) @(posedge clk);
        check(done && run_rises == rises,
              $sformatf("start held high runs one test, saw %0d more windows", run_rises - rises));
        start = 1'b0;

        // Start high through reset
        // Only a rise after reset starts a test.
        function_settings();
        case_name = "start_high_through_reset";
        window_index = -1;
        start = 1'b1;
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        rises = run_rises;
        repeat (300) @(posedge clk);
        check(run_rises == rises && !done,
              $sformatf("start held high through reset runs no test, saw %0d windows", run_rises - rises));
        start = 1'b0;
        repeat (5) @(posedge clk);
        run_case("nominal_after_start_high", 0, 0, 0);

        // Reset during a window
        function_settings();
        fork
            run_case("reset_in_window", 0, 0, 0);
            begin
                @(posedge run);
                #100 rst_n = 1'b0;
            end
        join_any
        disable fork;
        #1;
        note_unknown_outputs();
        check(!$isunknown(outputs) && outputs == 40'd0, "reset during a window clears every output");
        #20 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        run_case("nominal_after_reset", 0, 0, 0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs());
        $finish(0);
    end

    // A hung run stops here without figure lines, so that it fails.
    initial begin
        #1ms;
        $display("FAIL %s: bench still running at 1 ms", case_name);
        $fatal(1);
    end

endmodule
