// PWM logic checks
`timescale 1ns / 1ps

module pwm_logic_checker #(
    parameter realtime SETTLE = 0.1,
    parameter realtime COINCIDENT = 0.5,
    parameter int BLANK_CYCLES = 8,
    parameter int CLOCK_EDGES = 64,
    parameter realtime SLOWEST_CLOCK = 15.625
) (
    input logic clk,
    input logic rst_n,
    input logic osc_on,
    input logic osc_max,
    input logic cmp_trip,
    input logic hs_on,
    input logic run
);

    localparam realtime STEP = 0.05;

    int failures = 0;
    int set_edges = 0;
    int blank_ignored = 0;
    int trips_after_blanking = 0;
    int coincident_trips = 0;
    int clamps = 0;
    int max_in_blanking = 0;
    int mid_cycle_resets = 0;
    int held_edges = 0;
    int first_periods = 0;
    int held_at_limit = 0;
    int set_at_limit = 0;
    int slow_spells = 0;
    int recoveries = 0;
    int run_rises = 0;
    int run_falls = 0;
    int run_resets = 0;

    // Reference state, kept from the inputs alone
    logic    expected = 1'bx;
    bit      blanking = 1'b0;
    bit      armed = 1'b0;
    int      blank_edges = 0;
    realtime set_time = -1.0e9;
    bit      period_started = 1'b0;
    int      period_edges = 0;
    logic    run_expected = 1'bx;

    // Clock watch state
    realtime last_rise = -1.0;
    realtime slow_since = 0.0;
    bit      slow = 1'b0;
    bit      resuming = 1'b0;
    int      resume_edges = 0;
    int      slow_clamps = 0;

    task automatic fail(input string check, input string detail);
        failures++;
        $display("logic: FAIL %0.3f ns: %s: %s", $realtime, check, detail);
    endtask

    // Check hs_on once it has had SETTLE to respond
    // A check for high is dropped when the reference itself has ended the pulse by
    // then, because a later event decides it and the comparison below covers that.
    task automatic expect_after(input string check, input logic want);
        realtime when = $realtime;
        #(SETTLE);
        if (hs_on !== want && !(want === 1'b1 && expected !== 1'b1))
            fail(check, $sformatf("hs_on is %b %0.2f ns after the event at %0.3f ns, not %b",
                hs_on, SETTLE, when, want));
    endtask

    // Arm at the first reset
    always @(rst_n)
        if (rst_n === 1'b0) begin
            armed = 1'b1;
            if (expected === 1'b1) begin
                mid_cycle_resets++;
                fork expect_after("reset in the middle of a cycle", 1'b0); join_none
            end
            expected = 1'b0;
            blanking = 1'b0;
            period_started = 1'b0;
            if (run_expected === 1'b1)
                run_resets++;
            run_expected = 1'b0;
        end

    // Catch a reset that is held from time zero, which gives no edge
    initial begin
        #(STEP);
        if (rst_n === 1'b0) begin
            armed = 1'b1;
            expected = 1'b0;
            run_expected = 1'b0;
        end
    end

    always @(posedge rst_n)
        if (osc_on === 1'b1)
            fork expect_after("no set on reset release", 1'b0); join_none

    // Count clk edges in each oscillator period
    always @(posedge clk)
        if (rst_n === 1'b1 && period_started)
            period_edges++;

    // Set edge, or a held one after a period with too few clk edges
    always @(posedge osc_on)
        if (rst_n === 1'b1) begin
            bit whole;
            int edges;

            whole = period_started;
            edges = period_edges;
            period_started = 1'b1;
            period_edges = 0;
            if (osc_max !== 1'b1 && !(whole && edges >= CLOCK_EDGES)) begin
                expected = 1'b0;
                blanking = 1'b0;
                if (whole) begin
                    held_edges++;
                    if (edges == CLOCK_EDGES - 1)
                        held_at_limit++;
                    $display("logic: %0.3f ns: hs_on held after %0d clk edges in the period", $realtime, edges);
                    fork expect_after("held after too few clk edges", 1'b0); join_none
                end else begin
                    first_periods++;
                    fork expect_after("held until a whole period after reset", 1'b0); join_none
                end
            end else if (osc_max !== 1'b1) begin
                set_time = $realtime;
                blanking = 1'b1;
                blank_edges = 0;
                expected = 1'b1;
                set_edges++;
                if (edges == CLOCK_EDGES)
                    set_at_limit++;
                if (cmp_trip === 1'b1) begin
                    coincident_trips++;
                    fork expect_after("trip with the set edge", 1'b1); join_none
                end else begin
                    fork expect_after("set edge", 1'b1); join_none
                end
            end
            if (resuming && osc_max !== 1'b1) begin
                resume_edges++;
                fork check_resume(resume_edges); join_none
            end

            // Release the soft-start on every set edge that clk times, even one osc_max masks
            if (whole && edges >= CLOCK_EDGES) begin
                if (run_expected !== 1'b1)
                    run_rises++;
                run_expected = 1'b1;
            end else begin
                if (run_expected === 1'b1)
                    run_falls++;
                run_expected = 1'b0;
            end
        end

    always @(negedge osc_on)
        blanking = 1'b0;

    // Count blanking on clk
    always @(posedge clk)
        if (blanking && osc_on === 1'b1 && rst_n === 1'b1) begin
            blank_edges++;
            if (blank_edges == BLANK_CYCLES) begin
                blanking = 1'b0;
                if (expected === 1'b1 && cmp_trip === 1'b1) begin
                    trips_after_blanking++;
                    expected = 1'b0;
                    fork expect_after("trip held to the end of blanking", 1'b0); join_none
                end
            end
        end

    // Comparator trip
    always @(posedge cmp_trip)
        if (expected === 1'b1) begin
            if ($realtime - set_time <= COINCIDENT) begin
                coincident_trips++;
                fork expect_after("trip with the set edge", 1'b1); join_none
            end else if (blanking) begin
                blank_ignored++;
                fork expect_after("trip during blanking ignored", 1'b1); join_none
            end else begin
                trips_after_blanking++;
                expected = 1'b0;
                fork expect_after("trip after blanking", 1'b0); join_none
            end
        end

    // Maximum-duty clamp
    always @(posedge osc_max) begin
        if (expected === 1'b1 && blanking) begin
            max_in_blanking++;
            fork expect_after("osc_max during blanking", 1'b0); join_none
        end else if (expected === 1'b1) begin
            clamps++;
            fork expect_after("maximum-duty clamp", 1'b0); join_none
        end
        if (armed)
            expected = 1'b0;
    end

    // Watch clk's period against the slowest one in range
    // clk leaves its range at its last rise before a gap longer than SLOWEST_CLOCK and
    // returns at the first rise after a shorter one. Each time it is out, osc_max may end
    // at most one pulse, and once it is back, hs_on must set again by the set edge that
    // ends the first whole period.
    always @(posedge clk) begin
        if (slow && $realtime - last_rise <= SLOWEST_CLOCK) begin
            slow = 1'b0;
            resuming = 1'b1;
            resume_edges = 0;
            $display("logic: %0.3f ns: clk back in range, %0d pulses ended by osc_max while out",
                $realtime, slow_clamps);
        end
        last_rise = $realtime;
    end

    always #(STEP)
        if (!slow && last_rise >= 0.0 && $realtime - last_rise > SLOWEST_CLOCK) begin
            slow = 1'b1;
            resuming = 1'b0;
            slow_since = last_rise;
            slow_clamps = 0;
            slow_spells++;
            $display("logic: %0.3f ns: clk out of range since %0.3f ns", $realtime, slow_since);
        end

    always @(negedge hs_on)
        if (slow && osc_max === 1'b1) begin
            slow_clamps++;
            if (slow_clamps > 1)
                fail("at most one maximum-duty cycle out of range", $sformatf(
                    "osc_max ended pulse %0d since clk left its range at %0.3f ns", slow_clamps, slow_since));
        end

    task automatic check_resume(input int edges);
        #(SETTLE);
        if (resuming && edges == resume_edges) begin
            if (hs_on === 1'b1) begin
                recoveries++;
                resuming = 1'b0;
                $display("logic: %0.3f ns: hs_on resumed at set edge %0d after clk returned", $realtime, edges);
            end else if (edges >= 2) begin
                resuming = 1'b0;
                fail("resume after one whole period", $sformatf("hs_on is %b at set edge %0d after clk returned",
                    hs_on, edges));
            end
        end
    endtask

    // Follow the reference between events
    // A difference that lasts longer than SETTLE is one failure, however long it lasts.
    realtime wrong_since = 0.0;
    bit      wrong = 1'b0;
    bit      reported = 1'b0;

    always #(STEP)
        if (armed && hs_on !== expected) begin
            if (!wrong) begin
                wrong = 1'b1;
                reported = 1'b0;
                wrong_since = $realtime;
            end else if (!reported && $realtime - wrong_since >= SETTLE) begin
                reported = 1'b1;
                fail("hs_on follows the reference", $sformatf("hs_on is %b from %0.3f ns, the reference is %b",
                    hs_on, wrong_since, expected));
            end
        end else begin
            wrong = 1'b0;
        end

    // Follow the soft-start release the same way
    realtime run_wrong_since = 0.0;
    bit      run_wrong = 1'b0;
    bit      run_reported = 1'b0;

    always #(STEP)
        if (armed && run !== run_expected) begin
            if (!run_wrong) begin
                run_wrong = 1'b1;
                run_reported = 1'b0;
                run_wrong_since = $realtime;
            end else if (!run_reported && $realtime - run_wrong_since >= SETTLE) begin
                run_reported = 1'b1;
                fail("run follows the reference", $sformatf("run is %b from %0.3f ns, the reference is %b",
                    run, run_wrong_since, run_expected));
            end
        end else begin
            run_wrong = 1'b0;
        end

    // Fail the checks that a converter's own cycles must exercise
    // A regulating loop never resets mid-cycle or trips on the set edge, so those
    // checks are left to the directed stimulus.
    task automatic report_loop();
        if (!armed)
            fail("reset", "rst_n was never asserted, so nothing was compared");
        if (set_edges == 0) fail("set edge", "never exercised");
        if (trips_after_blanking == 0) fail("trip after blanking", "never exercised");
        if (run_rises == 0) fail("run rises with switching", "never exercised");
        $display("logic: %0d set edges, %0d trips ignored in blanking, %0d trips after blanking, %0d clamps",
            set_edges, blank_ignored, trips_after_blanking, clamps);
        $display("logic: %0d edges held after reset, %0d after too few clk edges", first_periods, held_edges);
        $display("failures = %0d", failures);
    endtask

    // Fail each check that the stimulus never exercised
    task automatic report();
        if (!armed)
            fail("reset", "rst_n was never asserted, so nothing was compared");
        if (set_edges == 0) fail("set edge", "never exercised");
        if (blank_ignored == 0) fail("trip during blanking ignored", "never exercised");
        if (trips_after_blanking == 0) fail("trip after blanking", "never exercised");
        if (coincident_trips == 0) fail("trip with the set edge", "never exercised");
        if (clamps == 0) fail("maximum-duty clamp", "never exercised");
        if (max_in_blanking == 0) fail("osc_max during blanking", "never exercised");
        if (mid_cycle_resets == 0) fail("reset in the middle of a cycle", "never exercised");
        if (first_periods == 0) fail("held until a whole period after reset", "never exercised");
        if (held_edges == 0) fail("held after too few clk edges", "never exercised");
        if (held_at_limit == 0) fail("held after one clk edge too few", "never exercised");
        if (set_at_limit == 0) fail("set after exactly enough clk edges", "never exercised");
        if (slow_spells == 0) fail("at most one maximum-duty cycle out of range", "never exercised");
        if (recoveries == 0) fail("resume after one whole period", "never exercised");
        if (run_rises == 0) fail("run rises with switching", "never exercised");
        if (run_falls == 0) fail("run falls once clk is lost", "never exercised");
        if (run_resets == 0) fail("run falls in reset", "never exercised");
        $display("logic: %0d set edges, %0d trips ignored in blanking, %0d trips after blanking, %0d with the set edge",
            set_edges, blank_ignored, trips_after_blanking, coincident_trips);
        $display("logic: %0d clamps, %0d clamps in blanking, %0d resets mid-cycle",
            clamps, max_in_blanking, mid_cycle_resets);
        $display("logic: %0d edges held after reset, %0d after too few clk edges, %0d at one edge too few",
            first_periods, held_edges, held_at_limit);
        $display("logic: %0d set at exactly %0d clk edges, %0d times out of range, %0d recoveries",
            set_at_limit, CLOCK_EDGES, slow_spells, recoveries);
        $display("logic: run rose %0d times, fell %0d times without clk and %0d times in reset",
            run_rises, run_falls, run_resets);
        $display("failures = %0d", failures);
    endtask

endmodule
