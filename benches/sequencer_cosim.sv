`timescale 1ns / 1ps

// The sequencer as ngspice's d_cosim sees it (simulation="ivlng"). The shim
// maps the first element of each SPICE vector to the most significant bit of
// its port and handles at most 32 bits a port, so the captured counts leave
// through the $display line below and not through the output vector.
module sequencer_cosim #(
    // PROGRAMMED LIMITS
    // Each can be overridden from the deck's sim_args (+slew_max=300).
    // The wide slew range holds the nominal drop less the offset at every
    // corner on the extracted core: 433 of 1024 at tt, 568 at ss_cold and
    // 409 at ff_hot (slew bench, runs slew-tt-mm, slew-ss-mm and slew-ff), with
    // about an eighth of margin above ss_cold. The ground range admits one
    // count of quantisation at ss_cold.
    parameter int WINDOW_CYCLES = 50,
    parameter int IDLE_MIN      = 120,
    parameter int IDLE_MAX      = 700,
    parameter int SLEW_MIN      = 120,    // 1/1024 of the idle count
    parameter int SLEW_MAX      = 640,
    parameter int GROUND_MIN    = -16,
    parameter int GROUND_MAX    = 16,
    parameter int SLEW_OFFSET   = 16,     // counts, the sensor's fixed delay
    // Slew range for the nominal part at one corner, taken while nominal_range is high.
    parameter int NOMINAL_SLEW_MIN = 120,
    parameter int NOMINAL_SLEW_MAX = 360
) (
    input  logic [14:0] digital_in,   // clk rst_n start nominal_range slew_only count9 .. count0
    output logic [9:0]  digital_out   // slew_en ground_en run preset toggle_monitored toggle_all done invalid fail_slew fail_ground
);

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [9:0]  count;
    logic        nominal_range;
    logic        slew_only;

    logic        slew_en;
    logic        ground_en;
    logic        run;
    logic        preset;
    logic        toggle_monitored;
    logic        toggle_all;
    logic [9:0]  idle_count;
    logic [9:0]  slew_count;
    logic [9:0]  ground_count;
    logic        done;
    logic        invalid;
    logic        fail_slew;
    logic        fail_ground;

    logic [6:0]        window_cycles = 7'(WINDOW_CYCLES);
    logic [9:0]        idle_min      = 10'(IDLE_MIN);
    logic [9:0]        idle_max      = 10'(IDLE_MAX);
    logic signed [11:0] wide_slew_min    = 12'(SLEW_MIN);
    logic signed [11:0] wide_slew_max    = 12'(SLEW_MAX);
    logic signed [11:0] nominal_slew_min = 12'(NOMINAL_SLEW_MIN);
    logic signed [11:0] nominal_slew_max = 12'(NOMINAL_SLEW_MAX);
    logic signed [11:0] slew_min;
    logic signed [11:0] slew_max;
    logic signed [11:0] ground_min   = 12'(GROUND_MIN);
    logic signed [11:0] ground_max   = 12'(GROUND_MAX);
    logic [7:0]        slew_offset   = 8'(SLEW_OFFSET);

    assign {clk, rst_n, start, nominal_range, slew_only, count} = digital_in;
    assign slew_min = nominal_range ? nominal_slew_min : wide_slew_min;
    assign slew_max = nominal_range ? nominal_slew_max : wide_slew_max;
    assign digital_out = {slew_en, ground_en, run, preset, toggle_monitored, toggle_all,
                          done, invalid, fail_slew, fail_ground};

    // PLUSARGS
    initial begin
        int value;
        if ($value$plusargs("window_cycles=%d", value)) window_cycles = 7'(value);
        if ($value$plusargs("idle_min=%d", value))      idle_min      = 10'(value);
        if ($value$plusargs("idle_max=%d", value))      idle_max      = 10'(value);
        if ($value$plusargs("slew_min=%d", value))      wide_slew_min = 12'(value);
        if ($value$plusargs("slew_max=%d", value))      wide_slew_max = 12'(value);
        if ($value$plusargs("nominal_slew_min=%d", value)) nominal_slew_min = 12'(value);
        if ($value$plusargs("nominal_slew_max=%d", value)) nominal_slew_max = 12'(value);
        if ($value$plusargs("ground_min=%d", value))    ground_min    = 12'(value);
        if ($value$plusargs("ground_max=%d", value))    ground_max    = 12'(value);
        if ($value$plusargs("slew_offset=%d", value))   slew_offset   = 8'(value);
        $display("sequencer: limits window_cycles=%0d idle_min=%0d idle_max=%0d slew_min=%0d slew_max=%0d nominal_slew_min=%0d nominal_slew_max=%0d ground_min=%0d ground_max=%0d slew_offset=%0d",
                 window_cycles, idle_min, idle_max, wide_slew_min, wide_slew_max,
                 nominal_slew_min, nominal_slew_max, ground_min, ground_max, slew_offset);
    end

    sequencer sequencer (.*);

    // RESULT LINE
    always @(posedge done)
        $display("sequencer: idle=%0d slew=%0d ground=%0d invalid=%0d fail_slew=%0d fail_ground=%0d nominal_range=%0d slew_only=%0d",
                 idle_count, slew_count, ground_count, invalid, fail_slew, fail_ground, nominal_range,
                 slew_only);

endmodule
