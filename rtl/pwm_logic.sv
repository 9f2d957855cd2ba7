// PWM latch, blanking and duty clamp
`timescale 1ns / 1ps

module pwm_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic osc_on,
    input  logic osc_max,
    input  logic cmp_trip,
    output logic hs_on,
    output logic run
);

    localparam int BLANK_CYCLES = 8;
    localparam int CLOCK_EDGES = 64;

    logic [3:0] count;
    logic       count_enable;
    logic       blank;
    logic       clear;

    // Count blanking cycles while osc_on is high
    // The counter is held at zero while osc_on is low, so blanking is already
    // true when the set edge arrives and masks a trip that coincides with it.
    // The clears are always_comb, which runs once at time zero after the flip-flops'
    // processes have started: a reset held from time zero then reaches the latch as an
    // edge, where a continuous assignment settles first and leaves hs_on unknown.
    always_comb count_enable = rst_n && osc_on;

    always_ff @(posedge clk or negedge count_enable) begin
        if (!count_enable)
            count <= '0;
        else if (blank)
            count <= count + 1'b1;
    end

    assign blank = count < BLANK_CYCLES;

    // Reset the latch on a trip after blanking, or on the duty clamp
    always_comb clear = !rst_n || osc_max || (cmp_trip && !blank);

    // Alternate two period counters on the set edge
    // Each counter is held clear through the period that the other counts, so a count
    // left over from before clk stopped is gone by the next read. Both stay clear from
    // reset until the first set edge, so the first period counted is a whole one.
    logic                            monitor_clear;
    logic                            run_first;
    logic                            run_second;
    logic [$clog2(CLOCK_EDGES):0]    first_count;
    logic [$clog2(CLOCK_EDGES):0]    second_count;
    logic                            first_full;
    logic                            second_full;
    logic                            clock_good;

    always_comb monitor_clear = !rst_n;

    always_ff @(posedge osc_on or posedge monitor_clear) begin
        if (monitor_clear) begin
            run_first <= 1'b0;
            run_second <= 1'b0;
        end else begin
            run_first <= !run_first;
            run_second <= run_first;
        end
    end

    // Count clk edges up to the limit and hold there
    always_ff @(posedge clk or negedge run_first) begin
        if (!run_first)
            first_count <= '0;
        else if (!first_full)
            first_count <= first_count + 1'b1;
    end

    always_ff @(posedge clk or negedge run_second) begin
        if (!run_second)
            second_count <= '0;
        else if (!second_full)
            second_count <= second_count + 1'b1;
    end

    assign first_full = first_count[$clog2(CLOCK_EDGES)];
    assign second_full = second_count[$clog2(CLOCK_EDGES)];

    // Read the period that the set edge ends
    assign clock_good = run_first ? first_full : second_full;

    // Set the latch on the oscillator edge after a period with enough clk edges
    always_ff @(posedge osc_on or posedge clear) begin
        if (clear)
            hs_on <= 1'b0;
        else
            hs_on <= clock_good;
    end

    // Release the soft-start while the logic switches
    // run falls at the first set edge that clk can no longer time, so the soft-start
    // follows FB while the switch is held off and ramps again once clk is back.
    always_ff @(posedge osc_on or posedge monitor_clear) begin
        if (monitor_clear)
            run <= 1'b0;
        else
            run <= clock_good;
    end

endmodule
