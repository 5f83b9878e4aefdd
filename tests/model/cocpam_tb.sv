// cocpam model testbench
`timescale 1ps / 1fs

module cocpam_tb;

    localparam real STEP_S = 1.0e-12;
    localparam real LEVEL_TOLERANCE = 1.0e-6;
    localparam real CURRENT_TOLERANCE = 1.0e-9;
    localparam real SETTLE_BAND = 0.05;

    // Driver under test with the stream's edges, and a copy with ideal steps for the step response
    logic msb = 1'b0;
    logic lsb = 1'b0;
    logic pd = 1'b0;
    logic [3:0] msb_code = 4'd8;
    logic [3:0] lsb_code = 4'd8;
    real vd, ivcc;

    logic step_msb = 1'b1;
    logic step_lsb = 1'b0;
    real step_vd, step_ivcc;

    cocpam #(.STEP_S(STEP_S)) dut (
        .msb(msb), .lsb(lsb), .pd(pd), .msb_code(msb_code), .lsb_code(lsb_code), .vd(vd), .ivcc(ivcc)
    );

    cocpam #(.STEP_S(STEP_S), .EDGE_S(0.0)) stepped (
        .msb(step_msb), .lsb(step_lsb), .pd(1'b0), .msb_code(4'd8), .lsb_code(4'd8), .vd(step_vd), .ivcc(step_ivcc)
    );

    // Parameters as the file gives them
    real offset, even, cubic, msb_fixed, lsb_fixed;
    real msb_segment [4];
    real lsb_segment [4];
    real msb_damping, lsb_damping, msb_delay, lsb_delay, msb_natural, lsb_natural;
    real pd_level, wake_time, wake_step, fall_delay, fall_tau;
    real supply_base, supply_slope, supply_pd;
    int found;
    int failures = 0;
    int checks = 0;

    // Read the parameters that the checks need, on their own reader
    task automatic read_parameters();
        string path, line, name;
        int file, index;
        real value;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "cocpam_tb: no +params=PATH given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cocpam_tb: cannot open %s", path);
        found = 0;
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s %f", name, value) != 2) continue;
            found++;
            if (name == "level_offset") offset = value;
            else if (name == "level_even") even = value;
            else if (name == "level_cubic") cubic = value;
            else if (name == "msb_fixed") msb_fixed = value;
            else if (name == "lsb_fixed") lsb_fixed = value;
            else if (name == "msb_damping") msb_damping = value;
            else if (name == "lsb_damping") lsb_damping = value;
            else if (name == "msb_delay_s") msb_delay = value;
            else if (name == "msb_natural_hz") msb_natural = value;
            else if (name == "lsb_natural_hz") lsb_natural = value;
            else if (name == "lsb_delay_s") lsb_delay = value;
            else if (name == "pd_level") pd_level = value;
            else if (name == "wake_time_s") wake_time = value;
            else if (name == "wake_step_s") wake_step = value;
            else if (name == "fall_delay_s") fall_delay = value;
            else if (name == "fall_tau_s") fall_tau = value;
            else if (name == "supply_base") supply_base = value;
            else if (name == "supply_slope") supply_slope = value;
            else if (name == "supply_pd") supply_pd = value;
            else if ($sscanf(name, "msb_segment[%d]", index) == 1) msb_segment[index] = value;
            else if ($sscanf(name, "lsb_segment[%d]", index) == 1) lsb_segment[index] = value;
            else found--;
        end
        $fclose(file);
        if (found != 27) $fatal(1, "cocpam_tb: %s gave %0d of the 27 values that the checks need", path, found);
    endtask

    // Expected static output of one code pair and input state
    function automatic real msb_amplitude(input int code);
        return msb_fixed + (code % 2) * msb_segment[0] + (code / 2 % 2) * msb_segment[1]
            + (code / 4 % 2) * msb_segment[2] + (code / 8) * msb_segment[3];
    endfunction

    function automatic real lsb_amplitude(input int code);
        return lsb_fixed + (code % 2) * lsb_segment[0] + (code / 2 % 2) * lsb_segment[1]
            + (code / 4 % 2) * lsb_segment[2] + (code / 8) * lsb_segment[3];
    endfunction

    function automatic real compressed(input real x);
        return offset + x + even * x ** 2 - cubic * x ** 3;
    endfunction

    function automatic real expected_level(input int msb_value, input int lsb_value, input int state);
        real x;
        x = (state >= 2 ? 1.0 : -1.0) * msb_amplitude(msb_value) + (state % 2 == 1 ? 1.0 : -1.0) * lsb_amplitude(lsb_value);
        return compressed(x);
    endfunction

    // Unit step response of the second-order path
    function automatic real step_response(input real natural_hz, input real damping, input real moment);
        real omega, ringing;
        omega = 2.0 * 3.141592653589793 * natural_hz;
        if (moment <= 0.0) return 0.0;
        if (damping < 0.999) begin
            ringing = omega * $sqrt(1.0 - damping * damping);
            return 1.0 - $exp(-damping * omega * moment)
                * ($cos(ringing * moment) + damping * omega / ringing * $sin(ringing * moment));
        end
        if (damping > 1.001) begin
            ringing = omega * $sqrt(damping * damping - 1.0);
            return 1.0 - $exp(-damping * omega * moment)
                * ($cosh(ringing * moment) + damping * omega / ringing * $sinh(ringing * moment));
        end
        return 1.0 - $exp(-omega * moment) * (1.0 + omega * moment);
    endfunction

    function automatic real overshoot(input real damping);
        if (damping >= 1.0) return 0.0;
        return $exp(-3.141592653589793 * damping / $sqrt(1.0 - damping * damping));
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("cocpam_tb: FAIL at %0t ps: %s", $realtime, what);
        end
    endtask

    task automatic wait_s(input real seconds);
        #(seconds * 1.0e12);
    endtask

    // Hold one code pair and state, let it settle and compare level and supply current
    task automatic check_level(input int msb_value, input int lsb_value, input int state);
        real expected, current;
        msb_code = msb_value[3:0];
        lsb_code = lsb_value[3:0];
        msb = state[1];
        lsb = state[0];
        wait_s(300.0e-12);
        expected = expected_level(msb_value, lsb_value, state);
        check(magnitude(vd - expected) < LEVEL_TOLERANCE,
              $sformatf("codes %0d %0d state %0d: vd %.6f mV, expected %.6f mV", msb_value, lsb_value, state,
                        vd * 1.0e3, expected * 1.0e3));
        current = supply_base + supply_slope * (msb_amplitude(msb_value) + lsb_amplitude(lsb_value));
        check(magnitude(ivcc - current) < CURRENT_TOLERANCE,
              $sformatf("codes %0d %0d: supply %.6f mA, expected %.6f mA", msb_value, lsb_value, ivcc * 1.0e3,
                        current * 1.0e3));
    endtask

    // Toggle one input of the stepped copy and compare the delay and the first reached
    task automatic check_step(input bit is_msb);
        real start_vd, reached, expected, amplitude, delay, old_x, new_x, rise, low, high;
        string name;
        name = is_msb ? "MSB" : "LSB";
        old_x = (step_msb ? 1.0 : -1.0) * msb_amplitude(8) + (step_lsb ? 1.0 : -1.0) * lsb_amplitude(8);
        start_vd = step_vd;
        if (is_msb) step_msb = ~step_msb;
        else step_lsb = ~step_lsb;
        new_x = (step_msb ? 1.0 : -1.0) * msb_amplitude(8) + (step_lsb ? 1.0 : -1.0) * lsb_amplitude(8);
        delay = is_msb ? msb_delay : lsb_delay;
        amplitude = is_msb ? msb_amplitude(8) : lsb_amplitude(8);

        // Nothing moves before the path delay
        wait_s(delay - 2.0e-12);
        check(magnitude(step_vd - start_vd) < LEVEL_TOLERANCE,
              $sformatf("%s step moved %.6f mV before its delay", name, (step_vd - start_vd) * 1.0e3));

        // One radian of the natural frequency later, the step has moved as the response says
        // The model starts an edge within a step of the change and is read up to a step late, so
        // the bounds span three steps.
        rise = 1.0 / (2.0 * 3.141592653589793 * (is_msb ? msb_natural : lsb_natural));
        wait_s(2.0e-12 + rise);
        low = compressed(old_x + (new_x - old_x) * step_response(is_msb ? msb_natural : lsb_natural,
                                                                  is_msb ? msb_damping : lsb_damping, rise - 2.5 * STEP_S));
        high = compressed(old_x + (new_x - old_x) * step_response(is_msb ? msb_natural : lsb_natural,
                                                                   is_msb ? msb_damping : lsb_damping, rise + 0.5 * STEP_S));
        check((step_vd - low) * (high - step_vd) >= 0.0,
              $sformatf("%s step at %.3f ps after its delay is %.4f mV, not between %.4f and %.4f mV", name,
                        rise * 1.0e12, step_vd * 1.0e3, low * 1.0e3, high * 1.0e3));

        // Take the first peak or trough within 200 ps
        reached = step_vd;
        repeat (200) begin
            wait_s(STEP_S);
            if ((new_x > old_x) ? step_vd > reached : step_vd < reached) reached = step_vd;
        end
        expected = compressed(new_x + (new_x - old_x) * overshoot(is_msb ? msb_damping : lsb_damping));
        check(magnitude(reached - expected) < 0.02 * 2.0 * amplitude * overshoot(is_msb ? msb_damping : lsb_damping)
              + LEVEL_TOLERANCE,
              $sformatf("%s step reaches %.4f mV, its damping gives %.4f mV", name, reached * 1.0e3, expected * 1.0e3));
        $display("cocpam_tb: %s step from %.2f to %.2f mV reaches %.4f mV, damping gives %.4f mV", name,
                 compressed(old_x) * 1.0e3, compressed(new_x) * 1.0e3, reached * 1.0e3, expected * 1.0e3);
        wait_s(300.0e-12);
    endtask

    // Catch a NaN or an infinite output on every step, from time zero on
    initial begin
        forever begin
            if (!(vd == vd && ivcc == ivcc && step_vd == step_vd && step_ivcc == step_ivcc
                  && magnitude(vd) < 10.0 && magnitude(ivcc) < 1.0 && magnitude(step_vd) < 10.0))
                check(1'b0, "an output is NaN or out of range");
            #(STEP_S * 1.0e12);
        end
    end

    initial begin
        real release_time, last_outside, final_value, settled, share;
        int held [8];
        read_parameters();
        $display("cocpam_tb: levels of every code of each path, both outer corners and the crossing codes");

        // Levels over the codes
        held = '{0, 3, 7, 8, 11, 15, 5, 12};
        for (int code = 0; code < 16; code++)
            for (int state = 0; state < 4; state++) check_level(code, 8, state);
        for (int code = 0; code < 16; code++)
            for (int state = 0; state < 4; state++) check_level(8, code, state);
        for (int pair = 0; pair < 8; pair++)
            for (int state = 0; state < 4; state++) check_level(held[pair], held[7 - pair], state);

        // Unknown stream bits and codes keep their last value
        check_level(8, 8, 3);
        msb = 1'bx;
        msb_code = 4'bx0x1;
        wait_s(300.0e-12);
        check(magnitude(vd - expected_level(8, 8, 3)) < LEVEL_TOLERANCE, "an unknown bit or code moved the output");
        msb_code = 4'd8;

        // Step response
        $display("cocpam_tb: step response against the path delays and damping");
        check_step(1'b0);
        check_step(1'b1);
        check_step(1'b0);
        check_step(1'b1);

        // Power-down from the outer level
        $display("cocpam_tb: power-down and wake-up from state 3");
        check_level(8, 8, 3);
        final_value = vd;
        pd = 1'b1;
        wait_s(fall_delay - 2.0e-12);
        check(magnitude(vd - final_value) < LEVEL_TOLERANCE, "the output fell before the fall delay");
        wait_s(2.0e-12 + fall_tau);
        share = (vd - pd_level) / (final_value - pd_level);
        check(magnitude(share - $exp(-1.0)) < 0.01, $sformatf("one fall time constant leaves %.4f of the swing", share));
        wait_s(25.0 * fall_tau);
        check(magnitude(vd - pd_level) < LEVEL_TOLERANCE, $sformatf("power-down output %.6f mV", vd * 1.0e3));
        check(magnitude(ivcc - supply_pd) < 1.0e-3 * supply_pd + CURRENT_TOLERANCE,
              $sformatf("power-down current %.4f uA, expected %.4f uA", ivcc * 1.0e6, supply_pd * 1.0e6));

        // Inputs move in power-down, and an unknown pd keeps it
        msb = 1'b0;
        pd = 1'bx;
        wait_s(100.0e-12);
        check(magnitude(vd - pd_level) < LEVEL_TOLERANCE, "an unknown pd woke the output");
        msb = 1'b1;
        pd = 1'b1;
        wait_s(100.0e-12);

        // Release and time the wake to 5% of the final level
        pd = 1'b0;
        release_time = $realtime * 1.0e-12;
        last_outside = -1.0;
        for (int count = 0; count < $rtoi(300.0 * wake_step / STEP_S); count++) begin
            wait_s(STEP_S);
            if (magnitude(vd - final_value) > SETTLE_BAND * magnitude(final_value - pd_level))
                last_outside = $realtime * 1.0e-12;
        end
        settled = last_outside - release_time;
        check(last_outside > 0.0 && magnitude(settled - wake_time) < wake_step + 2.0 * STEP_S,
              $sformatf("wake time %.4f ns, the file gives %.4f ns", settled * 1.0e9, wake_time * 1.0e9));
        check(magnitude(vd - final_value) < LEVEL_TOLERANCE, "the level after the wake differs from before");
        $display("cocpam_tb: wake time %.4f ns against %.4f ns", settled * 1.0e9, wake_time * 1.0e9);

        // Report
        if (failures > 0) $fatal(1, "cocpam_tb: %0d of %0d checks failed", failures, checks);
        $display("cocpam_tb: PASS, %0d checks", checks);
        $finish;
    end

endmodule
