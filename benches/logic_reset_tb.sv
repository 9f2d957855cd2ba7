// PWM logic reset test
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int STARTS = 6;
    localparam realtime CLOCK_START = 1500.3;
    localparam realtime END_TIME = 4200.0;

    logic clk = 1'b0;
    logic stopped_clk = 1'b0;
    logic unknown_clk = 1'bx;
    wire [STARTS-1:0] clocks = {unknown_clk, stopped_clk, {4{clk}}};
    logic [STARTS-1:0] rst_n = '0;
    logic [STARTS-1:0] osc_on = '0;
    logic [STARTS-1:0] osc_max = '0;
    logic [STARTS-1:0] cmp_trip = '0;
    logic [STARTS-1:0] hs_on;
    logic [STARTS-1:0] run;

    string names [STARTS] = '{"idle", "running", "unknown inputs", "late reset", "clk stopped at release",
        "clk unknown at release"};
    bit [STARTS-1:0] armed = '0;
    int unknown [STARTS] = '{0, 0, 0, 0, 0, 0};
    int unknown_outputs = 0;
    int samples = 0;

    always #5.0 clk = ~clk;

    // Start the late clocks, one from low and one from unknown
    initial begin
        #(CLOCK_START);
        unknown_clk = 1'b0;
        forever begin
            #5.0;
            stopped_clk = ~stopped_clk;
            unknown_clk = ~unknown_clk;
        end
    end

    for (genvar start = 0; start < STARTS; start++) begin : starts
        pwm_logic dut (
            .clk(clocks[start]),
            .rst_n(rst_n[start]),
            .osc_on(osc_on[start]),
            .osc_max(osc_max[start]),
            .cmp_trip(cmp_trip[start]),
            .hs_on(hs_on[start]),
            .run(run[start])
        );
    end

    // Run one oscillator cycle on one start, from its set edge
    task automatic cycle(input int start, input realtime trip_at);
        osc_on[start] = 1'b1;
        #(trip_at) cmp_trip[start] = 1'b1;
        #(40.0) cmp_trip[start] = 1'b0;
        #(840.0 - trip_at) osc_max[start] = 1'b1;
        #(20.0) osc_max[start] = 1'b0;
        #(10.0) osc_on[start] = 1'b0;
        #(90.0);
    endtask

    // Hold reset from power-up with the oscillator idle
    initial begin
        #(203.3) rst_n[0] = 1'b1;
        #(300.0);
        repeat (3) cycle(0, 300.0);
    end

    // Hold reset from power-up with the oscillator running, and release it mid-cycle
    initial begin
        #(41.7);
        cycle(1, 15.0);
        fork
            cycle(1, 420.0);
            #(212.6) rst_n[1] = 1'b1;
        join
        repeat (2) cycle(1, 250.0);
    end

    // Start with every input unknown, then assert reset
    initial begin
        rst_n[2] = 1'bx;
        osc_on[2] = 1'bx;
        osc_max[2] = 1'bx;
        cmp_trip[2] = 1'bx;
        #(12.2) rst_n[2] = 1'b0;
        #(3.0);
        osc_on[2] = 1'b0;
        osc_max[2] = 1'b0;
        cmp_trip[2] = 1'b0;
        #(150.0) rst_n[2] = 1'b1;
        #(77.7);
        repeat (3) cycle(2, 120.0);
    end

    // Come out of power-up unreset, then assert reset on a quiet oscillator
    initial begin
        rst_n[3] = 1'b1;
        #(56.1) rst_n[3] = 1'b0;
        #(100.0) rst_n[3] = 1'b1;
        #(33.3);
        repeat (3) cycle(3, 600.0);
    end

    // Release reset before clk runs, with the oscillator running throughout
    for (genvar late = 4; late < STARTS; late++) begin : late_clocks
        initial begin
            #(7.9 * late);
            repeat (4) cycle(late, 350.0);
        end

        initial #(301.1 + 13.0 * late) rst_n[late] = 1'b1;
    end

    // Look at every output from its reset on
    // Each output is tested alone, because Icarus reports a concatenation of known bits as unknown.
    task automatic sample();
        for (int start = 0; start < STARTS; start++) begin
            if (rst_n[start] === 1'b0)
                armed[start] = 1'b1;
            if (armed[start]) begin
                samples++;
                if ($isunknown(hs_on[start]) || $isunknown(run[start])) begin
                    if (unknown[start] == 0)
                        $display("reset: FAIL hs_on and run of start '%s' are %b and %b at %0.3f ns", names[start],
                            hs_on[start], run[start], $realtime);
                    unknown[start]++;
                    unknown_outputs++;
                end
            end
        end
    endtask

    // Sample on both clk edges and on every change
    always @(clk or stopped_clk or unknown_clk or hs_on or run or rst_n)
        #(0.1) sample();

    initial begin
        #(END_TIME);
        for (int start = 0; start < STARTS; start++)
            if (!armed[start]) begin
                unknown_outputs++;
                $display("reset: FAIL start '%s' never saw reset asserted", names[start]);
            end else if (unknown[start] > 0) begin
                $display("reset: start '%s' had %0d unknown samples", names[start], unknown[start]);
            end
        $display("reset: %0d samples over %0d starts", samples, STARTS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
