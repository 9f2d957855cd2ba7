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
    assign count_enable = rst_n && osc_on;

    always_ff @(posedge clk or negedge count_enable) begin
        if (!count_enable)
            count <= '0;
        else if (blank)
            count <= count + 1'b1;
    end

    assign blank = count < BLANK_CYCLES;

    // Reset the latch on a trip after blanking, or on the duty clamp
    assign clear = !rst_n || osc_max || (cmp_trip && !blank);

    // Set the latch on the oscillator edge
    always_ff @(posedge osc_on or posedge clear) begin
        if (clear)
            hs_on <= 1'b0;
        else
            hs_on <= 1'b1;
    end

endmodule
