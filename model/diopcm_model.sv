// diopcm real-number model
`timescale 1ns / 1ps

// Oscillator
// ON rises every period at the UL crossing and falls at the end of the maximum
// duty. MAX rises lead seconds before ON falls and lasts width.
module diopcm_osc (
    input  real  period,
    input  real  max_duty,
    input  real  max_lead,
    input  real  max_width,
    input  logic run,
    output logic osc_on,
    output logic osc_max,
    output real  rise_time
);

    initial begin
        osc_on = 1'b0;
        rise_time = 0.0;
        wait (run);
        forever begin
            rise_time = $realtime;
            osc_on = 1'b1;
            #(max_duty * period);
            osc_on = 1'b0;
            #((1.0 - max_duty) * period);
        end
    end

    initial begin
        osc_max = 1'b0;
        wait (run);
        #(max_duty * period - max_lead);
        forever begin
            osc_max = 1'b1;
            #(max_width);
            osc_max = 1'b0;
            #(period - max_width);
        end
    end

endmodule

// PWM comparator
// difference is VSUM - COMP, updated by the caller at each step. A sign change
// is placed between the two updates by linear interpolation, and the output
// follows it after the comparator's delay. An edge whose input crossed back
// before it was due is dropped, because the rising and falling delays differ
// and a late rise would otherwise land after the fall that followed it.
module diopcm_cmp (
    input  real  difference,
    input  real  delay_rise,
    input  real  delay_fall,
    output logic cmp_trip
);

    real previous = -1.0;
    real previous_time = 0.0;
    real crossing;
    int  crossings = 0;

    initial cmp_trip = 1'b0;

    task automatic follow(int order, logic level, real wait_time);
        #(wait_time > 0.0 ? wait_time : 0.0);
        if (order == crossings)
            cmp_trip = level;
    endtask

    always @(difference) begin
        if ((difference > 0.0) != (previous > 0.0)) begin
            crossing = previous_time + ($realtime - previous_time) * previous / (previous - difference);
            crossings++;
            if (difference > 0.0)
                fork
                    follow(crossings, 1'b1, crossing + delay_rise - $realtime);
                join_none
            else
                fork
                    follow(crossings, 1'b0, crossing + delay_fall - $realtime);
                join_none
        end
        previous = difference;
        previous_time = $realtime;
    end

endmodule

// Controller, bench power stage and output filter
module diopcm_model;

    localparam int MAX_PARAMS = 2048;
    localparam int MAX_TABLE = 512;
    localparam real PI = 3.141592653589793;

    // Parameters by name, from the file that the bench writes
    string param_names [0:MAX_PARAMS-1];
    real   param_values [0:MAX_PARAMS-1];
    int    param_count = 0;

    function automatic real number(string text, string what);
        real value;
        string rest;
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "model: %s is no number: '%s'", what, text);
        return value;
    endfunction

    task automatic read_params(string path);
        int handle;
        int fields;
        string line, name, text, extra;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open the parameter file '%s'", path);
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            name = "";
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "model: unparsed line in '%s': %s", path, line);
            if (param_count == MAX_PARAMS)
                $fatal(1, "model: more than %0d parameters", MAX_PARAMS);
            param_names[param_count] = name;
            param_values[param_count] = number(text, name);
            param_count++;
        end
        $fclose(handle);
    endtask

    function automatic real param(string name);
        for (int index = 0; index < param_count; index++)
            if (param_names[index] == name)
                return param_values[index];
        $fatal(1, "model: parameter %s is missing", name);
        return 0.0;
    endfunction

    function automatic real control(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "model: +%s is missing", name);
        return number(text, name);
    endfunction

    // Block figures, SI units, times in ns once read
    real vin, ref_v;
    real sense_gain, sense_offset, sense_tau, sense_delay;
    real osc_period, osc_max_duty, osc_max_lead, osc_max_width;
    real ramp_rate, ramp_start;
    real cmp_delay_rise, cmp_delay_fall;
    real ea_gm, ea_rz, ea_cz, ea_cp, ea_cin;
    real table_x [0:2*MAX_TABLE-1];
    real table_y [0:2*MAX_TABLE-1];
    int  table_used = 0;
    int  static_first, static_count, drive_first, drive_count;
    real hs_ron, ls_ron, diode_v, diode_r;
    real ls_off_delay, hs_on_delay, hs_off_delay, ls_on_delay;
    real inductance, inductor_r, capacitance, esr, divider_top, divider_bottom, fb_cap;

    // Run controls
    real stop_time, sample_time;
    real load_r, step_time, step_load_r, step_edge;
    real inject_f, inject_v, inject_time;

    // Analog state
    real il, vc, vout, vtop, vfb, vcomp, vcz, sense, vsum, sw, iload, difference;
    real last_time = 0.0;
    real last_sample = -1.0;

    // Logic
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic run = 1'b0;
    logic osc_on, osc_max, cmp_trip, hs_on;
    logic hs_gate = 1'b0;
    logic ls_gate = 1'b0;
    logic sense_on = 1'b0;
    real  rise_time;
    real  osc_period_ns, osc_lead_ns, osc_width_ns, cmp_rise_ns, cmp_fall_ns;

    int out_handle;

    diopcm_osc oscillator (
        .period(osc_period_ns), .max_duty(osc_max_duty), .max_lead(osc_lead_ns),
        .max_width(osc_width_ns), .run(run), .osc_on(osc_on), .osc_max(osc_max), .rise_time(rise_time)
    );

    diopcm_cmp comparator (
        .difference(difference), .delay_rise(cmp_rise_ns), .delay_fall(cmp_fall_ns), .cmp_trip(cmp_trip)
    );

    pwm_logic logic_core (
        .clk(clk), .rst_n(rst_n), .osc_on(osc_on), .osc_max(osc_max), .cmp_trip(cmp_trip), .hs_on(hs_on)
    );

    // Error amplifier's output current, from its two measured tables
    // The static table holds the current into COMP with FB at REF, over COMP;
    // the drive table the change of that current over REF - FB, with COMP held.
    // Bisect for the segment, because a fine drive table is read twice a step
    task automatic interpolate(input real v, input int first, input int count, output real value,
                               output real slope);
        int index, upper, middle;
        index = first;
        upper = first + count - 2;
        while (index < upper) begin
            middle = (index + upper + 1) / 2;
            if (v > table_x[middle])
                index = middle;
            else
                upper = middle - 1;
        end
        slope = (table_y[index + 1] - table_y[index]) / (table_x[index + 1] - table_x[index]);
        value = table_y[index] + slope * (v - table_x[index]);
    endtask

    task automatic read_table(input string name, output int first, output int count);
        first = table_used;
        count = int'(param({name, "_count"}));
        if (count < 2 || count > MAX_TABLE)
            $fatal(1, "model: %s_count of %0d", name, count);
        for (int index = 0; index < count; index++) begin
            table_x[first + index] = param($sformatf("%s_v_%0d", name, index));
            table_y[first + index] = param($sformatf("%s_a_%0d", name, index));
            if (index > 0 && table_x[first + index] <= table_x[first + index - 1])
                $fatal(1, "model: the table %s does not rise at entry %0d", name, index);
        end
        table_used = first + count;
    endtask

    // Switch node from the gates and the inductor current
    function automatic real switch_node(real current);
        if (hs_gate)
            return vin - hs_ron * current;
        if (ls_gate)
            return -ls_ron * current;
        if (current > 1e-6)
            return -(diode_v + diode_r * current);
        if (current < -1e-6)
            return vin + diode_v - diode_r * current;
        return vout;
    endfunction

    function automatic real load_conductance(real t);
        real share;
        if (step_time <= 0.0 || t <= step_time)
            return 1.0 / load_r;
        share = (t - step_time) / step_edge;
        if (share > 1.0)
            share = 1.0;
        return (1.0 - share) / load_r + share / step_load_r;
    endfunction

    function automatic real injection(real t);
        if (inject_v == 0.0 || t < inject_time)
            return 0.0;
        return inject_v * $sin(2.0 * PI * inject_f * (t - inject_time) * 1e-9);
    endfunction

    // Recompute the outputs that follow the state without time passing
    task automatic refresh;
        real t, g, ramp;
        t = $realtime;
        g = load_conductance(t);
        vout = (vc + esr * il) / (1.0 + esr * g);
        iload = vout * g;
        vtop = vout + injection(t);
        sw = switch_node(il);
        ramp = osc_on ? ramp_start + ramp_rate * (t - rise_time) * 1e-9 : ramp_start;
        vsum = sense + ramp;
        difference = vsum - vcomp;
    endtask

    // Integrate the analog state up to now
    task automatic advance;
        real dt, t, current, slope, drive, limit, decay, target, conductance, itop;
        t = $realtime;
        dt = (t - last_time) * 1e-9;
        if (dt <= 0.0)
            return;
        last_time = t;

        // Inductor, then the output capacitor with its ESR
        il = il + dt * (sw - inductor_r * il - vout) / inductance;
        itop = (vtop - vfb) / divider_top;
        vc = vc + dt * (il - iload - itop) / capacitance;

        // FB node
        conductance = 1.0 / divider_top + 1.0 / divider_bottom;
        target = vtop / divider_top / conductance;
        vfb = target + (vfb - target) * $exp(-dt * conductance / (fb_cap + ea_cin));

        // Error amplifier into Rz, Cz and Cp
        // COMP is stepped backward-Euler, because the clamps' slope in the
        // static table is far too steep for a forward step.
        interpolate(ref_v - vfb, drive_first, drive_count, drive, limit);
        interpolate(vcomp, static_first, static_count, current, slope);
        vcomp = (ea_cp / dt * vcomp + drive + current - slope * vcomp + vcz / ea_rz)
              / (ea_cp / dt - slope + 1.0 / ea_rz);
        vcz = vcz + dt * (vcomp - vcz) / (ea_rz * ea_cz);

        // Sensed switch drop into VSUM
        target = sense_on ? sense_gain * (hs_ron * il + sense_offset) : 0.0;
        decay = $exp(-dt / sense_tau);
        sense = target + (sense - target) * decay;

        refresh();
    endtask

    task automatic sample;
        $fwrite(out_handle, "%.6e %d %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %d\n",
                $realtime * 1e-9, osc_on, $realtime * 1e-9, sw, $realtime * 1e-9, il,
                $realtime * 1e-9, vout, $realtime * 1e-9, vcomp, $realtime * 1e-9, vtop,
                $realtime * 1e-9, vcz, $realtime * 1e-9, hs_on === 1'b1);
        last_sample = $realtime;
    endtask

    // Step the analog state on both clock edges, 5 ns apart
    always @(clk) begin
        advance();
        if ($realtime - last_sample >= sample_time)
            sample();
        if ($realtime >= stop_time) begin
            sample();
            $fclose(out_handle);
            $finish;
        end
    end

    // Oscillator edges restart the ramp
    always @(osc_on) begin
        advance();
        refresh();
    end

    // Break before make, from the measured stage delays
    task automatic set_gates(logic high, logic low);
        advance();
        sample();
        hs_gate = high;
        ls_gate = low;
        refresh();
        sample();
    endtask

    always @(posedge hs_on) begin
        #(ls_off_delay);
        if (hs_on && ls_gate)
            set_gates(hs_gate, 1'b0);
    end

    always @(posedge hs_on) begin
        #(hs_on_delay);
        if (hs_on)
            set_gates(1'b1, ls_gate);
    end

    always @(negedge hs_on) begin
        #(hs_off_delay);
        if (!hs_on && hs_gate)
            set_gates(1'b0, ls_gate);
    end

    always @(negedge hs_on) begin
        #(ls_on_delay);
        if (!hs_on)
            set_gates(hs_gate, 1'b1);
    end

    // The sense rows follow the high-side gate once SW is near VIN
    always @(posedge hs_gate) begin
        #(sense_delay);
        if (hs_gate) begin
            advance();
            sense_on = 1'b1;
        end
    end

    always @(negedge hs_gate) begin
        advance();
        sense_on = 1'b0;
    end

    initial begin
        string path;
        real current, slope;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: +params is missing");
        read_params(path);

        vin = param("vin_v");
        ref_v = param("ref_v");
        sense_gain = param("sense_gain");
        sense_offset = param("sense_offset_v");
        sense_tau = param("sense_tau_s");
        sense_delay = param("sense_delay_s") * 1e9;
        osc_period = param("osc_period_s");
        osc_max_duty = param("osc_max_duty");
        osc_max_lead = param("osc_max_lead_s");
        osc_max_width = param("osc_max_width_s");
        ramp_rate = param("ramp_rate_v_s");
        ramp_start = param("ramp_start_v");
        cmp_delay_rise = param("cmp_delay_rise_s");
        cmp_delay_fall = param("cmp_delay_fall_s");
        ea_gm = param("ea_gm_s");
        ea_rz = param("ea_rz_ohm");
        ea_cz = param("ea_cz_f");
        ea_cp = param("ea_cp_f");
        ea_cin = param("ea_cin_f");
        hs_ron = param("hs_ron_ohm");
        ls_ron = param("ls_ron_ohm");
        diode_v = param("diode_v");
        diode_r = param("diode_ohm");
        ls_off_delay = param("stage_ls_off_s") * 1e9;
        hs_on_delay = param("stage_hs_on_s") * 1e9;
        hs_off_delay = param("stage_hs_off_s") * 1e9;
        ls_on_delay = param("stage_ls_on_s") * 1e9;
        inductance = param("inductor_h");
        inductor_r = param("inductor_ohm");
        capacitance = param("output_cap_f");
        esr = param("output_esr_ohm");
        divider_top = param("divider_top_ohm");
        divider_bottom = param("divider_bottom_ohm");
        fb_cap = param("fb_cap_f");

        // Error amplifier tables, each rising in its input
        read_table("ea_static", static_first, static_count);
        read_table("ea_drive", drive_first, drive_count);

        // Refuse a drive table too coarse to place a dead zone's edges
        for (int index = drive_first; index < drive_first + drive_count - 1; index++)
            if (table_x[index + 1] > -0.1 && table_x[index] < 0.1 && table_x[index + 1] - table_x[index] > 0.0201)
                $fatal(1, "model: the drive table steps by %g V near REF, where 20 mV is the most",
                       table_x[index + 1] - table_x[index]);

        // Hold the drive table's slope at REF to the measured Gm
        interpolate(0.0, drive_first, drive_count, current, slope);
        if (slope < 0.8 * ea_gm || slope > 1.25 * ea_gm)
            $fatal(1, "model: the drive table's slope %g S disagrees with Gm %g S", slope, ea_gm);

        // Refuse figures that cannot be a working part
        if (sense_gain <= 0.0 || sense_tau <= 0.0 || osc_period <= 0.0 || osc_max_duty <= 0.0
            || osc_max_duty >= 1.0 || ramp_rate <= 0.0 || ea_gm <= 0.0 || ea_rz <= 0.0 || ea_cz <= 0.0 || ea_cp <= 0.0 || hs_ron <= 0.0
            || ls_ron <= 0.0 || inductance <= 0.0 || capacitance <= 0.0 || osc_max_width <= 0.0)
            $fatal(1, "model: a block figure has the wrong sign or range");

        osc_period_ns = osc_period * 1e9;
        osc_lead_ns = osc_max_lead * 1e9;
        osc_width_ns = osc_max_width * 1e9;
        cmp_rise_ns = cmp_delay_rise * 1e9;
        cmp_fall_ns = cmp_delay_fall * 1e9;

        stop_time = control("stop_us") * 1e3;
        sample_time = control("sample_ns");
        load_r = control("load_ohm");
        step_time = control("step_us") * 1e3;
        step_load_r = control("step_load_ohm");
        step_edge = control("step_edge_ns");
        inject_f = control("inject_hz");
        inject_v = control("inject_v");
        inject_time = control("inject_us") * 1e3;
        il = control("il0");
        vout = control("vout0");
        vcomp = control("comp0");
        vcz = control("cz0");
        vc = vout;
        vfb = vout * divider_bottom / (divider_top + divider_bottom);
        sense = 0.0;

        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model: +out is missing");
        out_handle = $fopen(path, "w");
        if (out_handle == 0)
            $fatal(1, "model: cannot write '%s'", path);

        refresh();
        sample();

        // Release reset and start the clock and oscillator as the bench does
        #1 rst_n = 1'b1;
        run = 1'b1;
        #4;
        forever begin
            clk = 1'b1;
            #5;
            clk = 1'b0;
            #5;
        end
    end

endmodule
