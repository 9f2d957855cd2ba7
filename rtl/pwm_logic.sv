// PWM latch, blanking and duty clamp
`timescale 1ns / 1ps

module pwm_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic osc_on,
    input  logic osc_max,
    input  logic cmp_trip,
    output logic hs_on
);

    localparam int BLANK_CYCLES = 8;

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

    // Set the latch on the oscillator edge
    always_ff @(posedge osc_on or posedge clear) begin
        if (clear)
            hs_on <= 1'b0;
        else
            hs_on <= 1'b1;
    end

endmodule
