// PWM logic stimulus
`timescale 1ns / 1ps

module pwm_logic_stimulus (
    output logic clk = 1'b0,
    output logic rst_n = 1'b0,
    output logic osc_on = 1'b0,
    output logic osc_max = 1'b0,
    output logic cmp_trip = 1'b0,
    output logic done = 1'b0
);

    localparam realtime CLOCK_PERIOD = 10.0;
    localparam realtime OSC_PERIOD = 1000.0;
    localparam realtime MAX_AT = 880.0;
    localparam realtime MAX_WIDTH = 20.0;
    localparam realtime DISCHARGE = 30.0;
    localparam realtime TRIP_WIDTH = 45.0;
    localparam realtime NONE = -1.0e9;

    realtime clock_period = CLOCK_PERIOD;

    // Toggle clk while its period is set
    // The period is read again after each half, so a stop lands on the level that
    // stop_clock waited for and no edge follows it.
    always begin
        if (clock_period > 0.0) begin
            #(clock_period / 2);
            if (clock_period > 0.0)
                clk = ~clk;
        end else begin
            @(clock_period);
        end
    end

    task automatic stop_clock(input logic level);
        if (clk !== level)
            @(clk);
        clock_period = 0.0;
        if (level)
            $display("logic: %0.3f ns: clk stopped high", $realtime);
        else
            $display("logic: %0.3f ns: clk stopped low", $realtime);
    endtask

    task automatic set_clock(input realtime period);
        clock_period = period;
        $display("logic: %0.3f ns: clk period %0.3f ns", $realtime, period);
    endtask

    task automatic wait_until(input realtime when);
        if (when > $realtime)
            #(when - $realtime);
    endtask

    // Run one oscillator cycle
    // Times are in ns from the set edge, which falls phase ns after a clk rise, or phase ns
    // after the cycle starts while clk is stopped. A trip or reset that starts before the
    // set edge pushes the edge back by whole clk cycles, so the phase holds. A trip at 0
    // lands in the set edge's own time step, first or second.
    task automatic cycle(
        input string   name,
        input realtime phase,
        input realtime trip_at,
        input realtime trip_width,
        input realtime spike_at = NONE,
        input realtime spike_width = 0.0,
        input realtime max_at = MAX_AT,
        input realtime reset_at = NONE,
        input realtime reset_width = 0.0,
        input bit      trip_first = 1'b0
    );
        realtime set_time;
        realtime earliest;
        int lead;

        earliest = 0.0;
        if (trip_at > NONE && trip_at < earliest)
            earliest = trip_at;
        if (reset_at > NONE && reset_at < earliest)
            earliest = reset_at;
        lead = (earliest < 0.0) ? $rtoi(-earliest / CLOCK_PERIOD) + 1 : 0;
        if (clock_period > 0.0)
            @(posedge clk);
        set_time = $realtime + phase + lead * CLOCK_PERIOD;
        if (clock_period > 0.0)
            $display("logic: %0.3f ns: %s, set edge %0.2f ns after clk", set_time, name, phase);
        else
            $display("logic: %0.3f ns: %s, clk stopped", set_time, name);

        fork
            begin
                wait_until(set_time);
                if (trip_at == 0.0 && trip_first) begin
                    cmp_trip = 1'b1;
                    osc_on = 1'b1;
                end else if (trip_at == 0.0) begin
                    osc_on = 1'b1;
                    cmp_trip = 1'b1;
                end else begin
                    osc_on = 1'b1;
                end
                wait_until(set_time + max_at + DISCHARGE);
                osc_on = 1'b0;
            end
            begin
                wait_until(set_time + max_at);
                osc_max = 1'b1;
                wait_until(set_time + max_at + MAX_WIDTH);
                osc_max = 1'b0;
            end
            if (trip_at > NONE) begin
                if (trip_at != 0.0) begin
                    wait_until(set_time + trip_at);
                    cmp_trip = 1'b1;
                end
                wait_until(set_time + trip_at + trip_width);
                cmp_trip = 1'b0;
            end
            if (spike_at > NONE) begin
                wait_until(set_time + spike_at);
                cmp_trip = 1'b1;
                wait_until(set_time + spike_at + spike_width);
                cmp_trip = 1'b0;
            end
            if (reset_at > NONE) begin
                wait_until(set_time + reset_at);
                rst_n = 1'b0;
                wait_until(set_time + reset_at + reset_width);
                rst_n = 1'b1;
            end
        join

        wait_until(set_time + OSC_PERIOD - CLOCK_PERIOD);
    endtask

    initial begin
        // Run the oscillator with the logic held in reset since power-up
        cycle("oscillator in reset", 3.1, 400.0, TRIP_WIDTH);
        cycle("oscillator in reset", 6.4, 20.0, 30.0);

        // Release reset while osc_on is high
        fork
            cycle("reset released mid-cycle", 1.7, 600.0, TRIP_WIDTH);
            #(450.0) rst_n = 1'b1;
        join
        cycle("first whole period after reset", 8.3, 350.0, TRIP_WIDTH);

        // Trip after blanking at several phases
        cycle("trip after blanking", 0.3, 350.0, TRIP_WIDTH);
        cycle("trip after blanking", 2.5, 520.0, TRIP_WIDTH);
        cycle("trip after blanking", 4.9, 91.0, TRIP_WIDTH);
        cycle("trip just after blanking", 5.1, 75.2, TRIP_WIDTH);
        cycle("trip after blanking", 7.6, 700.0, TRIP_WIDTH);
        cycle("trip after blanking", 9.8, 81.0, TRIP_WIDTH);

        // Leading-edge spike inside blanking, then the real trip
        cycle("spike in blanking", 1.2, 430.0, TRIP_WIDTH, 12.0, 25.0);
        cycle("spike before the first clk edge", 9.7, 300.0, TRIP_WIDTH, 0.15, 0.2);
        cycle("spike ending before the last blanked clk edge", 8.8, 500.0, TRIP_WIDTH, 60.0, 11.0);

        // Trip held across the end of blanking: the minimum on-time
        cycle("trip across the end of blanking", 3.3, 55.0, 60.0);
        cycle("trip across the end of blanking", 6.6, 66.0, 40.0);
        cycle("trip just before the end of blanking", 5.1, 74.6, TRIP_WIDTH);

        // Trip in the set edge's own time step, both orders
        cycle("trip with the set edge, trip first", 2.2, 0.0, 150.0, .trip_first(1'b1));
        cycle("trip with the set edge, set first", 8.1, 0.0, 150.0);
        cycle("short trip with the set edge", 4.4, 0.0, 35.0, .trip_first(1'b1));
        cycle("trip held across the set edge", 5.5, -35.0, 200.0);

        // Maximum-duty clamp
        cycle("maximum-duty clamp", 0.9, NONE, 0.0);
        cycle("maximum-duty clamp", 6.1, NONE, 0.0);
        cycle("trip after the clamp", 3.8, 895.0, 40.0);

        // Duty clamp inside blanking
        cycle("osc_max in blanking", 4.2, 500.0, TRIP_WIDTH, .max_at(35.0));
        cycle("osc_max before the first clk edge", 9.6, 500.0, TRIP_WIDTH, .max_at(0.25));

        // Reset in the middle of a cycle
        cycle("reset mid-cycle", 2.9, 700.0, TRIP_WIDTH, .reset_at(300.0), .reset_width(150.0));
        cycle("first whole period after reset", 6.7, 400.0, TRIP_WIDTH);
        cycle("reset in blanking", 7.3, 400.0, TRIP_WIDTH, .reset_at(20.0), .reset_width(30.0));
        cycle("reset across the set edge", 1.4, 400.0, TRIP_WIDTH, .reset_at(-5.0), .reset_width(60.0));
        cycle("first whole period after reset", 3.6, 400.0, TRIP_WIDTH);

        // Recover with plain cycles
        cycle("trip after blanking", 5.0001, 250.0, TRIP_WIDTH);
        cycle("maximum-duty clamp", 9.99, NONE, 0.0);

        // Stop clk low once the period's count is full
        // The next cycle still sets and only osc_max ends it, because blanking never ends.
        fork
            cycle("clk stops low late in the cycle", 2.7, 300.0, TRIP_WIDTH);
            #(720.0) stop_clock(1'b0);
        join
        cycle("first cycle without clk", 4.0, 300.0, TRIP_WIDTH);
        cycle("held without clk", 6.0, 300.0, TRIP_WIDTH);
        cycle("held without clk", 2.0, 0.0, 150.0);

        // Restart clk late in a period, so the partial period falls short
        fork
            cycle("clk returns late in the period", 3.0, 300.0, TRIP_WIDTH);
            #(610.0) set_clock(CLOCK_PERIOD);
        join
        cycle("first whole period with clk", 3.5, 300.0, TRIP_WIDTH);
        cycle("resumed after one whole period", 6.2, 300.0, TRIP_WIDTH);

        // Stop clk high inside blanking
        fork
            cycle("clk stops high in blanking", 5.3, 300.0, TRIP_WIDTH);
            #(40.0) stop_clock(1'b1);
        join
        cycle("held without clk", 1.0, 300.0, TRIP_WIDTH);
        cycle("held without clk", 7.0, NONE, 0.0);

        // Restart clk early in a period, so the partial period already counts enough
        fork
            cycle("clk returns early in the period", 2.0, 300.0, TRIP_WIDTH);
            #(160.0) set_clock(CLOCK_PERIOD);
        join
        cycle("resumed after the partial period", 4.7, 300.0, TRIP_WIDTH);

        // Slow clk to 20 MHz once the period's count is full
        // The next cycle sets, and its 400 ns of blanking masks the trip.
        fork
            cycle("clk slows to 20 MHz late in the cycle", 1.9, 300.0, TRIP_WIDTH);
            #(730.0) set_clock(50.0);
        join
        cycle("first cycle at 20 MHz", 12.0, 300.0, TRIP_WIDTH);
        cycle("held at 20 MHz", 31.0, 300.0, TRIP_WIDTH);
        cycle("held at 20 MHz", 44.0, 600.0, TRIP_WIDTH);

        // Return to 100 MHz in the middle of a period
        fork
            cycle("clk returns to 100 MHz", 20.0, 300.0, TRIP_WIDTH);
            #(680.0) set_clock(CLOCK_PERIOD);
        join
        cycle("first whole period at 100 MHz", 8.8, 300.0, TRIP_WIDTH);
        cycle("resumed after one whole period", 0.7, 300.0, TRIP_WIDTH);

        // Give each period exactly 63 clk edges, then exactly 64
        // With the set edge at the same phase in every cycle, a period holds a whole number
        // of clk periods: 63 of 15.9 ns, or 64 of 15.6 ns, the first multiples past 990 ns.
        set_clock(15.9);
        cycle("first cycle at 15.9 ns", 4.0, 300.0, TRIP_WIDTH);
        cycle("63 clk edges in the period", 4.0, 300.0, TRIP_WIDTH);
        cycle("63 clk edges in the period", 4.0, 300.0, TRIP_WIDTH);
        set_clock(15.6);
        cycle("first cycle at 15.6 ns", 4.0, 300.0, TRIP_WIDTH);
        cycle("64 clk edges in the period", 4.0, 300.0, TRIP_WIDTH);
        cycle("64 clk edges in the period", 4.0, NONE, 0.0);
        set_clock(CLOCK_PERIOD);
        cycle("trip after blanking", 6.6, 250.0, TRIP_WIDTH);

        done = 1'b1;
    end

endmodule
