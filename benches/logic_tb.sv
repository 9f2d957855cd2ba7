// PWM logic testbench
`timescale 1ns / 1ps

module logic_tb;

    logic clk;
    logic rst_n;
    logic osc_on;
    logic osc_max;
    logic cmp_trip;
    logic done;
    logic hs_on;
    logic run;

    pwm_logic_stimulus stimulus (.*);

    pwm_logic dut (.*);

    pwm_logic_checker checks (.*);

    initial begin
        wait (done === 1'b1);
        #(100.0);
        checks.report();
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #(100_000.0);
        $display("logic: FAIL the stimulus did not finish within 100 us");
        $display("failures = %0d", checks.failures + 1);
        $finish;
    end

endmodule
