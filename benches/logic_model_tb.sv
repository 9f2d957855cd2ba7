// PWM logic inside the real-number model
`timescale 1ns / 1ps

module logic_model_tb;

    diopcm_model model ();

    pwm_logic_checker checks (
        .clk(model.clk), .rst_n(model.rst_n), .osc_on(model.osc_on), .osc_max(model.osc_max),
        .cmp_trip(model.cmp_trip), .hs_on(model.hs_on),
        .run(model.logic_core.run)
    );

    // Check the converter's cycles from a start away from regulation
    // The model stops itself at +stop_us, so the report comes first.
    realtime stop;

    initial begin
        if (!$value$plusargs("check_us=%f", stop))
            $fatal(1, "logic: +check_us is missing");
        #(stop * 1.0e3);
        checks.report_loop();
        $finish;
    end

endmodule
