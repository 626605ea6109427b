// One nominal slew window of the real-number model, timed as the slew bench times the core.
`timescale 1ns / 1ps

module model_window;
    parameter real F0_MHZ        = 388.0;
    parameter real T_FIXED_NS    = 0.10;
    parameter real K_TRAVEL      = 1.0;
    parameter real V_TRIP        = 0.65;
    parameter real T_GROUND_NS   = 0.10;
    parameter real PAD_FIRST_NS  = 0.9;   // first pad crossing of VDD/2
    parameter real PAD_TRAVEL_NS = 0.25;  // pad 10 to 90 % time at the nominal load
    parameter int  PAD_ACTIVE    = 1;     // 0 for the idle window
    parameter int  GROUND_MODE   = 0;     // 1: ground mode under a pulse train
    parameter real PULSE_V       = 0.0;   // ground pulse peak, one per stimulus edge
    parameter real PULSE_FIRST_NS = 0.575;
    parameter real PULSE_NS      = 0.25;  // foot to foot
    parameter real PERIOD_NS     = 2.3;
    parameter real RUN_FROM_NS   = 20.05;
    parameter real WINDOW_NS     = 500.0;
    parameter real STOP_NS       = 534.0;

    logic       slew_en = 1'b0, ground_en = 1'b0, run = 1'b0, preset = 1'b1, pad = 1'b0;
    real        pad_travel_ns = PAD_TRAVEL_NS;
    real        gndi_peak_v = 0.0;
    logic [9:0] count;

    monitor_model #(
        .F0_MHZ(F0_MHZ), .T_FIXED_NS(T_FIXED_NS), .K_TRAVEL(K_TRAVEL),
        .V_TRIP(V_TRIP), .T_GROUND_NS(T_GROUND_NS)
    ) model (
        .slew_en(slew_en), .ground_en(ground_en), .run(run), .preset(preset), .pad(pad),
        .pad_travel_ns(pad_travel_ns), .gndi_peak_v(gndi_peak_v), .count(count)
    );

    // CONTROLS, at the middle of the slew bench's 100 ps edges
    initial begin
        #1.05 slew_en = (GROUND_MODE == 0);
        ground_en = (GROUND_MODE != 0);
        #9.0 preset = 1'b0;
        #(RUN_FROM_NS - 10.05) run = 1'b1;
        #(WINDOW_NS) run = 1'b0;
    end

    // PAD, every stimulus edge from the first
    initial if (PAD_ACTIVE != 0) begin
        #(PAD_FIRST_NS);
        forever begin
            pad = ~pad;
            #(PERIOD_NS / 2.0);
        end
    end

    // GROUND PULSES
    initial if (GROUND_MODE != 0 && PULSE_V > 0.0) begin
        #(PULSE_FIRST_NS);
        forever begin
            gndi_peak_v = PULSE_V;
            #(PULSE_NS) gndi_peak_v = 0.0;
            #(PERIOD_NS / 2.0 - PULSE_NS);
        end
    end

    initial begin
        #(STOP_NS);
        $display("model_count = %0d", 1023 - count);
        $finish;
    end
endmodule
