`timescale 1ns / 1ps

// Behavioural stand-in for the monitor's counter. It counts down from all
// ones at the rate chosen for the current window while run is high. Its count
// is only valid from 15 ns to 25 ns after run falls, and is corrupted at every
// other time, so a capture on any other cycle than run_fall + 20 ns reads a
// wrong value.
module monitor_model (
    input  logic       run,
    input  logic       preset,
    input  logic       toggle_monitored,
    input  logic       toggle_all,
    input  int         idle_rate,    // counts in 500 ns
    input  int         slew_rate,
    input  int         ground_rate,
    output logic [9:0] count
);
    logic [9:0] state = 10'd0;
    logic       valid = 1'b0;

    assign count = valid ? state : state ^ 10'h2aa;

    always @(preset, run)
        if (preset)
            state = 10'h3ff;

    // Decrements fall at (k - 0.5) periods after run rises, so a window of
    // exactly 500 ns holds exactly rate of them.
    always @(posedge run) begin : counting
        realtime start_time;
        real     period;
        int      rate;
        int      k;

        start_time = $realtime;
        rate = toggle_all ? ground_rate : toggle_monitored ? slew_rate : idle_rate;
        if (rate > 0) begin
            period = 500.0 / rate;
            k = 1;
            forever begin
                #((k - 0.5) * period - ($realtime - start_time));
                if (!run)
                    disable counting;
                state = state - 10'd1;
                k = k + 1;
            end
        end
    end

    always @(negedge run) begin
        valid = 1'b0;
        #15 valid = 1'b1;
        #10 valid = 1'b0;
    end
endmodule


module sequencer_tb;

    // SIGNALS
    logic              clk = 1'b0;
    logic              rst_n;
    logic              start = 1'b0;
    logic [6:0]        window_cycles = 7'd50;
    logic [9:0]        idle_min = 10'd120;
    logic [9:0]        idle_max = 10'd700;
    logic signed [11:0] slew_min = 12'sd51;
    logic signed [11:0] slew_max = 12'sd256;
    logic signed [11:0] ground_min = -12'sd4;
    logic signed [11:0] ground_max = 12'sd20;
    logic [7:0]        slew_offset = 8'd0;
    logic              slew_only = 1'b0;
    logic [9:0]        count;

    logic              slew_en;
    logic              ground_en;
    logic              run;
    logic              preset;
    logic              toggle_monitored;
    logic              toggle_all;
    logic [9:0]        idle_count;
    logic [9:0]        slew_count;
    logic [9:0]        ground_count;
    logic              done;
    logic              invalid;
    logic              fail_slew;
    logic              fail_ground;

    int idle_rate = 300;
    int slew_rate = 255;
    int ground_rate = 300;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    always #5 clk = ~clk;

    sequencer dut (.*);

    monitor_model model (
        .run, .preset, .toggle_monitored, .toggle_all,
        .idle_rate, .slew_rate, .ground_rate, .count
    );

    // CHECKS
    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // Icarus reports a concatenation inside $isunknown as unknown, so the
    // outputs are gathered into a vector first.
    function automatic bit outputs_unknown();
        logic [39:0] outputs;
        outputs = {slew_en, ground_en, run, preset, toggle_monitored, toggle_all,
                   idle_count, slew_count, ground_count,
                   done, invalid, fail_slew, fail_ground};
        return $isunknown(outputs);
    endfunction

    // WINDOW TIMING
    // Edges are stamped as they happen and judged when run rises or falls.
    realtime mode_rise;
    realtime stimulus_rise;
    realtime preset_rise;
    realtime preset_fall;
    realtime run_rise;
    realtime run_fall;
    int      window_index = 0;
    int      expected_run_cycles = 50;
    logic [9:0] expected_count [3];
    bit         ground_seen = 1'b0;

    always @(posedge slew_en or posedge ground_en) mode_rise = $realtime;
    always @(posedge ground_en) ground_seen = 1'b1;
    always @(posedge toggle_monitored or posedge toggle_all) stimulus_rise = $realtime;
    always @(posedge preset) preset_rise = $realtime;
    always @(negedge preset) preset_fall = $realtime;

    always @(posedge run) begin
        run_rise = $realtime;
        check(slew_en != ground_en, "exactly one mode is selected during run");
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
            check(run_rise - stimulus_rise == 30.0,
                  $sformatf("stimulus leads run by %0.1f ns", run_rise - stimulus_rise));
    end

    always @(negedge run) begin
        run_fall = $realtime;
        if (rst_n)
            check(run_fall - run_rise == 10.0 * expected_run_cycles,
                  $sformatf("run is high for %0.1f ns, expected %0d cycles",
                            run_fall - run_rise, expected_run_cycles));
        expected_count[window_index] = ~model.state;
    end

    // Captured values change exactly on the capture edge, 20 ns after run falls.
    always @(idle_count or slew_count or ground_count)
        if (rst_n && (idle_count | slew_count | ground_count) != 10'd0)
            check($realtime - run_fall == 20.0,
                  $sformatf("count captured %0.1f ns after run falls", $realtime - run_fall));

    always @(negedge slew_en or negedge ground_en or negedge toggle_monitored or negedge toggle_all) begin
        if (rst_n) begin
            check(!run && $realtime - run_fall > 20.0, "mode and stimulus drop after the capture");
            if (toggle_monitored || toggle_all)
                check(slew_en || ground_en, "stimulus never runs without a mode");
        end
    end

    always @(posedge run) begin
        @(negedge run);
        #25;
        window_index++;
    end

    // SEQUENCE RUNNER
    task automatic run_test(input int idle, input int slew, input int ground);
        idle_rate = idle;
        slew_rate = slew;
        ground_rate = ground;
        window_index = 0;
        ground_seen = 1'b0;
        expected_count[2] = 10'd0;
        expected_run_cycles = (window_cycles == 0) ? 1 : (window_cycles > 73) ? 73 : window_cycles;

        @(negedge clk);
        start = 1'b1;
        repeat (4) @(negedge clk);
        check(!done, "done falls after start");
        start = 1'b0;

        fork
            begin : watchdog
                repeat (1000) @(posedge clk);
                check(1'b0, "sequence finishes within 1000 cycles");
            end
            begin
                @(posedge done);
                disable watchdog;
            end
        join_any
        disable fork;

        check(!outputs_unknown(), "outputs known when done");
        if (slew_only) begin
            check(window_index == 2, $sformatf("idle and slew windows run, saw %0d", window_index));
            check(!ground_seen, "ground mode never selected without the ground window");
        end else begin
            check(window_index == 3, $sformatf("three windows run, saw %0d", window_index));
        end
        check(idle_count == expected_count[0],
              $sformatf("idle count %0d, expected %0d", idle_count, expected_count[0]));
        check(slew_count == expected_count[1],
              $sformatf("slew count %0d, expected %0d", slew_count, expected_count[1]));
        check(ground_count == expected_count[2],
              $sformatf("ground count %0d, expected %0d", ground_count, expected_count[2]));
        check(!slew_en && !ground_en && !run && !preset && !toggle_monitored && !toggle_all,
              "controls are low when done");
    endtask

    task automatic expect_verdicts(input bit expected_invalid, input bit expected_slew,
                                   input bit expected_ground, input string name);
        check(invalid == expected_invalid && fail_slew == expected_slew && fail_ground == expected_ground,
              $sformatf("%s: invalid %b fail_slew %b fail_ground %b, expected %b %b %b", name,
                        invalid, fail_slew, fail_ground,
                        expected_invalid, expected_slew, expected_ground));
    endtask

    task automatic restore_limits();
        window_cycles = 7'd50;
        idle_min = 10'd120;
        idle_max = 10'd700;
        slew_min = 12'sd51;
        slew_max = 12'sd256;
        ground_min = -12'sd4;
        ground_max = 12'sd20;
        slew_offset = 8'd0;
        slew_only = 1'b0;
    endtask

    // TESTS
    initial begin
        int idle_levels [3];
        bit verdict_pass [3];
        bit verdict_fail [3];

        idle_levels = '{150, 300, 450};

        // Reset
        #1 rst_n = 1'b0;
        #1;
        if (outputs_unknown()) unknown_outputs++;
        check(!outputs_unknown(), "outputs known during reset");
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        if (outputs_unknown()) unknown_outputs++;
        check(!outputs_unknown(), "outputs known after reset");
        check(!done && !run && !preset && !slew_en && !ground_en, "idle after reset");

        // Nominal sequence
        run_test(300, 255, 300);
        expect_verdicts(0, 0, 0, "nominal");
        repeat (20) @(posedge clk);
        check(done, "done holds until the next start");

        // Same relative drop at three idle counts
        slew_min = 12'sd51;   // 5 %
        slew_max = 12'sd154;  // 15 %
        foreach (idle_levels[i]) begin
            run_test(idle_levels[i], idle_levels[i] * 9 / 10, idle_levels[i]);
            verdict_pass[i] = fail_slew;
            expect_verdicts(0, 0, 0, $sformatf("10 %% drop at idle %0d", idle_levels[i]));
            run_test(idle_levels[i], idle_levels[i] * 8 / 10, idle_levels[i]);
            verdict_fail[i] = fail_slew;
            expect_verdicts(0, 1, 0, $sformatf("20 %% drop at idle %0d", idle_levels[i]));
        end
        check(verdict_pass[0] == verdict_pass[1] && verdict_pass[1] == verdict_pass[2],
              "10 % drop judged alike at every idle count");
        check(verdict_fail[0] == verdict_fail[1] && verdict_fail[1] == verdict_fail[2],
              "20 % drop judged alike at every idle count");
        restore_limits();

        // Window length clamp
        window_cycles = 7'd0;
        run_test(300, 255, 300);
        window_cycles = 7'd100;
        run_test(300, 255, 300);
        check(idle_count == 10'd438, $sformatf("73 cycles at 300 counts give %0d", idle_count));
        restore_limits();

        // Dead ring
        run_test(0, 0, 0);
        check(idle_count == 10'd0, "dead ring gives an idle count of 0");
        expect_verdicts(1, 1, 1, "idle count 0");

        // Ground count above idle
        ground_min = -12'sd4;
        run_test(300, 255, 301);
        expect_verdicts(0, 0, 0, "ground difference -1 with ground_min -4");
        ground_min = 12'sd0;
        run_test(300, 255, 301);
        expect_verdicts(0, 0, 1, "ground difference -1 with ground_min 0");
        restore_limits();

        // Slew offset
        slew_min = 12'sd0;
        slew_max = 12'sd51;
        slew_offset = 8'd40;
        run_test(300, 250, 300);
        expect_verdicts(0, 0, 0, "slew difference 50 less offset 40");
        slew_offset = 8'd0;
        run_test(300, 250, 300);
        expect_verdicts(0, 1, 0, "slew difference 50 without offset");
        restore_limits();

        // Ranges with min above max
        slew_min = 12'sd100;
        slew_max = 12'sd50;
        run_test(300, 255, 300);
        expect_verdicts(0, 1, 0, "slew_min above slew_max");
        restore_limits();
        ground_min = 12'sd5;
        ground_max = -12'sd5;
        run_test(300, 255, 300);
        expect_verdicts(0, 0, 1, "ground_min above ground_max");
        restore_limits();
        idle_min = 10'd0;
        slew_min = 12'sd100;
        slew_max = 12'sd50;
        ground_min = 12'sd5;
        ground_max = -12'sd5;
        run_test(0, 0, 0);
        expect_verdicts(0, 1, 1, "both ranges reversed with idle count 0 allowed");
        restore_limits();
        idle_min = 10'd500;
        idle_max = 10'd200;
        run_test(300, 255, 300);
        expect_verdicts(1, 1, 1, "idle_min above idle_max");
        restore_limits();

        // Idle limits
        run_test(119, 100, 119);
        expect_verdicts(1, 1, 1, "idle count 119");
        run_test(701, 600, 701);
        expect_verdicts(1, 1, 1, "idle count 701");
        run_test(120, 102, 120);
        expect_verdicts(0, 0, 0, "idle count 120");
        run_test(700, 595, 700);
        expect_verdicts(0, 0, 0, "idle count 700");

        // Idle and slew windows only
        slew_only = 1'b1;
        run_test(300, 255, 300);
        expect_verdicts(0, 0, 0, "slew only, nominal");
        check(ground_count == 10'd0, "no ground count without the ground window");
        run_test(300, 200, 300);
        expect_verdicts(0, 1, 0, "slew only, one third drop");
        ground_min = 12'sd5;
        ground_max = -12'sd5;
        run_test(300, 255, 300);
        expect_verdicts(0, 0, 0, "slew only, reversed ground range not judged");
        run_test(0, 0, 0);
        expect_verdicts(1, 1, 1, "slew only, idle count 0");
        restore_limits();
        run_test(300, 255, 300);
        check(window_index == 3 && ground_count == 10'd300, "three windows again once slew_only falls");

        // Reset during a window
        fork
            run_test(300, 255, 300);
            begin
                @(posedge run);
                #100 rst_n = 1'b0;
            end
        join_any
        disable fork;
        #1;
        if (outputs_unknown()) unknown_outputs++;
        check(!outputs_unknown() && !run && !slew_en && !done && idle_count == 10'd0,
              "reset during a window clears every output");
        #20 rst_n = 1'b1;
        restore_limits();
        window_index = 0;
        repeat (5) @(posedge clk);
        run_test(300, 255, 300);
        expect_verdicts(0, 0, 0, "nominal after reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
