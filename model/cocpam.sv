// cocpam real-number model
// Reals are in seconds, volts and amperes.
`timescale 1ps / 1fs

module cocpam #(
    parameter real STEP_S = 1.0e-12,
    parameter real EDGE_S = 15.0e-12,
    parameter real INPUT_V = 0.4,
    parameter int DELAY_STEPS = 4096
) (
    input  logic       msb,
    input  logic       lsb,
    input  logic       pd,
    input  logic [3:0] msb_code,
    input  logic [3:0] lsb_code,
    output real        vd,
    output real        ivcc  // supply current of the macro and of its load's terminations on the same supply
);

    localparam int WAKE_POINTS = 256;
    localparam int COUNT = 29 + WAKE_POINTS;
    localparam real SETTLE_BAND = 0.05;

    // Parameter table
    string names [COUNT];
    real values [COUNT];
    bit seen [COUNT];

    real level_offset, level_even, level_cubic;
    real msb_fixed, lsb_fixed;
    real msb_segment [4];
    real lsb_segment [4];
    real msb_gain, msb_natural_hz, msb_damping, msb_delay_s;
    real lsb_gain, lsb_natural_hz, lsb_damping, lsb_delay_s;
    real pd_level, wake_step_s, wake_time_s, fall_delay_s, fall_tau_s;
    real wake_form [WAKE_POINTS];
    real supply_base, supply_slope, supply_pd;

    // Path state
    real msb_from, msb_target, msb_since;
    real lsb_from, lsb_target, lsb_since;
    real msb_phi [4];
    real lsb_phi [4];
    real msb_gamma [2];
    real lsb_gamma [2];
    real msb_state [2];
    real lsb_state [2];
    real msb_line [DELAY_STEPS];
    real lsb_line [DELAY_STEPS];
    int head;
    logic [3:0] msb_held = 4'd8;
    logic [3:0] lsb_held = 4'd8;
    logic msb_seen, lsb_seen;
    real msb_amplitude, lsb_amplitude, msb_nominal, lsb_nominal;

    // Power-down state
    bit asleep;
    real pd_since, active_from;

    function automatic real now_s();
        return $realtime * 1.0e-12;
    endfunction

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    // Name every entry of the parameter file
    task automatic name_table();
        string scalars [29];
        int slot;
        scalars = '{"level_offset", "level_even", "level_cubic", "msb_fixed",
                    "msb_segment[0]", "msb_segment[1]", "msb_segment[2]", "msb_segment[3]",
                    "lsb_fixed", "lsb_segment[0]", "lsb_segment[1]", "lsb_segment[2]", "lsb_segment[3]",
                    "msb_gain", "msb_natural_hz", "msb_damping", "msb_delay_s",
                    "lsb_gain", "lsb_natural_hz", "lsb_damping", "lsb_delay_s",
                    "pd_level", "wake_step_s", "wake_time_s", "fall_delay_s", "fall_tau_s",
                    "supply_base", "supply_slope", "supply_pd"};
        for (slot = 0; slot < 29; slot++) names[slot] = scalars[slot];
        for (slot = 0; slot < WAKE_POINTS; slot++) names[29 + slot] = $sformatf("wake_form[%0d]", slot);
        for (slot = 0; slot < COUNT; slot++) seen[slot] = 1'b0;
    endtask

    function automatic int slot_of(input string name);
        for (int slot = 0; slot < COUNT; slot++) if (names[slot] == name) return slot;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return values[slot_of(name)];
    endfunction

    // Read the parameter file named by +params
    task automatic read_table();
        string path, line, name, text, extra, rest;
        int file, fields, slot, row;
        real value;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "cocpam: no +params=PATH given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cocpam: cannot open parameter file %s", path);
        row = 0;
        while ($fgets(line, file) > 0) begin
            row++;
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields < 2 || (fields == 3 && extra.substr(0, 0) != "#"))
                $fatal(1, "cocpam: %s line %0d is not a name and one value", path, row);
            slot = slot_of(name);
            if (slot < 0) $fatal(1, "cocpam: %s line %0d names unknown parameter %s", path, row, name);
            if (seen[slot]) $fatal(1, "cocpam: %s line %0d repeats %s", path, row, name);
            fields = $sscanf(text, "%f%s", value, rest);
            if (fields == 2) $fatal(1, "cocpam: %s line %0d: %s carries %s after its number", path, row, name, rest);
            if (fields != 1 || !finite(value)) $fatal(1, "cocpam: %s line %0d: %s is not a number", path, row, name);
            values[slot] = value;
            seen[slot] = 1'b1;
        end
        $fclose(file);
        for (slot = 0; slot < COUNT; slot++)
            if (!seen[slot]) $fatal(1, "cocpam: %s lacks %s", path, names[slot]);
    endtask

    task automatic load_parameters();
        name_table();
        read_table();
        level_offset = value_of("level_offset");
        level_even = value_of("level_even");
        level_cubic = value_of("level_cubic");
        msb_fixed = value_of("msb_fixed");
        lsb_fixed = value_of("lsb_fixed");
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            msb_segment[bit_index] = value_of($sformatf("msb_segment[%0d]", bit_index));
            lsb_segment[bit_index] = value_of($sformatf("lsb_segment[%0d]", bit_index));
        end
        msb_gain = value_of("msb_gain");
        msb_natural_hz = value_of("msb_natural_hz");
        msb_damping = value_of("msb_damping");
        msb_delay_s = value_of("msb_delay_s");
        lsb_gain = value_of("lsb_gain");
        lsb_natural_hz = value_of("lsb_natural_hz");
        lsb_damping = value_of("lsb_damping");
        lsb_delay_s = value_of("lsb_delay_s");
        pd_level = value_of("pd_level");
        wake_step_s = value_of("wake_step_s");
        wake_time_s = value_of("wake_time_s");
        fall_delay_s = value_of("fall_delay_s");
        fall_tau_s = value_of("fall_tau_s");
        for (int point = 0; point < WAKE_POINTS; point++) wake_form[point] = values[29 + point];
        supply_base = value_of("supply_base");
        supply_slope = value_of("supply_slope");
        supply_pd = value_of("supply_pd");
    endtask

    // Refuse values that the equations below cannot use
    task automatic check_parameters();
        int last;
        if (STEP_S <= 0.0 || EDGE_S < 0.0 || INPUT_V <= 0.0) $fatal(1, "cocpam: STEP_S, EDGE_S or INPUT_V out of range");
        if (amplitude(1'b1, 4'd8) <= 0.0 || amplitude(1'b0, 4'd8) <= 0.0)
            $fatal(1, "cocpam: a path amplitude at code 8 is not positive");
        if (msb_gain <= 0.0 || lsb_gain <= 0.0) $fatal(1, "cocpam: a path gain is not positive");
        if (msb_natural_hz <= 0.0 || lsb_natural_hz <= 0.0 || msb_damping <= 0.0 || lsb_damping <= 0.0)
            $fatal(1, "cocpam: a natural frequency or damping is not positive");
        if (msb_delay_s < 0.0 || lsb_delay_s < 0.0) $fatal(1, "cocpam: a path delay is negative");
        if (msb_delay_s / STEP_S + 2.0 >= DELAY_STEPS || lsb_delay_s / STEP_S + 2.0 >= DELAY_STEPS)
            $fatal(1, "cocpam: a path delay needs more than DELAY_STEPS steps");
        if (wake_step_s <= 0.0 || fall_tau_s <= 0.0 || fall_delay_s < 0.0 || wake_time_s < 0.0)
            $fatal(1, "cocpam: a wake or fall time is out of range");
        if (supply_pd < 0.0) $fatal(1, "cocpam: the power-down current is negative");

        // The wake form must leave the 5% band where the file says
        last = -1;
        for (int point = 0; point < WAKE_POINTS; point++)
            if (wake_form[point] > 1.0 + SETTLE_BAND || wake_form[point] < 1.0 - SETTLE_BAND) last = point;
        if (last < 0 || last == WAKE_POINTS - 1 || wake_time_s < last * wake_step_s
                || wake_time_s > (last + 1) * wake_step_s)
            $fatal(1, "cocpam: wake_time_s does not match the wake form");
    endtask

    // Levels
    // The line splits each tail current between the back termination and the load, and its
    // share reaching the load differs between the paths, so every segment has its own amplitude.
    function automatic real amplitude(input bit is_msb, input logic [3:0] code);
        real sum;
        sum = is_msb ? msb_fixed : lsb_fixed;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (code[bit_index]) sum += is_msb ? msb_segment[bit_index] : lsb_segment[bit_index];
        return sum;
    endfunction

    // Compress the outer levels
    function automatic real level(input real linear);
        return level_offset + linear + level_even * linear * linear - level_cubic * linear * linear * linear;
    endfunction

    // Paths
    // Source voltage of a stream with linear edges of EDGE_S between -INPUT_V and +INPUT_V
    function automatic real source(input real from, input real target, input real since, input real moment);
        real travel;
        if (moment <= since) return from;
        if (EDGE_S == 0.0) return target;
        travel = 2.0 * INPUT_V / EDGE_S * (moment - since);
        if (target > from) return (from + travel < target) ? from + travel : target;
        return (from - travel > target) ? from - travel : target;
    endfunction

    function automatic real level_of(input logic value, input real previous);
        if (value === 1'b1) return INPUT_V;
        if (value === 1'b0) return -INPUT_V;
        return previous;
    endfunction

    // Switch the pair, which follows the small-signal gain until its tail is fully steered
    function automatic real pair(input bit is_msb, input real voltage);
        real steered;
        steered = is_msb ? msb_gain * voltage / msb_nominal : lsb_gain * voltage / lsb_nominal;
        if (steered > 1.0) steered = 1.0;
        if (steered < -1.0) steered = -1.0;
        return (is_msb ? msb_amplitude : lsb_amplitude) * steered;
    endfunction

    // Discretise wn^2 / (s^2 + 2 z wn s + wn^2) exactly for an input held over one step
    task automatic discretise(input bit is_msb);
        real natural_hz, damping, omega, sigma, decay, swing, sine;
        real phi [4];
        real gamma [2];
        natural_hz = is_msb ? msb_natural_hz : lsb_natural_hz;
        damping = is_msb ? msb_damping : lsb_damping;
        omega = 2.0 * 3.141592653589793 * natural_hz;
        sigma = damping * omega;
        decay = $exp(-sigma * STEP_S);
        if (damping < 1.0 - 1.0e-9) begin
            swing = omega * $sqrt(1.0 - damping * damping);
            sine = $sin(swing * STEP_S) / swing;
            swing = $cos(swing * STEP_S);
        end else if (damping > 1.0 + 1.0e-9) begin
            swing = omega * $sqrt(damping * damping - 1.0);
            sine = $sinh(swing * STEP_S) / swing;
            swing = $cosh(swing * STEP_S);
        end else begin
            sine = STEP_S;
            swing = 1.0;
        end
        phi[0] = decay * (swing + sigma * sine);
        phi[1] = decay * sine;
        phi[2] = -decay * omega * omega * sine;
        phi[3] = decay * (swing - sigma * sine);
        gamma[0] = 1.0 - decay * (swing + sigma * sine);
        gamma[1] = decay * omega * omega * sine;
        for (int entry = 0; entry < 4; entry++)
            if (is_msb) msb_phi[entry] = phi[entry];
            else lsb_phi[entry] = phi[entry];
        for (int entry = 0; entry < 2; entry++)
            if (is_msb) msb_gamma[entry] = gamma[entry];
            else lsb_gamma[entry] = gamma[entry];
    endtask

    // Read a delay line between two taps
    function automatic real delayed(input bit is_msb, input real delay_s);
        real steps, fraction;
        int whole, newer;
        steps = delay_s / STEP_S;
        whole = $rtoi(steps);
        fraction = steps - whole;
        newer = (head - whole + DELAY_STEPS) % DELAY_STEPS;
        if (is_msb) return (1.0 - fraction) * msb_line[newer] + fraction * msb_line[(newer + DELAY_STEPS - 1) % DELAY_STEPS];
        return (1.0 - fraction) * lsb_line[newer] + fraction * lsb_line[(newer + DELAY_STEPS - 1) % DELAY_STEPS];
    endfunction

    // Power-down and wake-up
    // The active share follows the measured wake form after a release and falls after its delay
    // with one time constant after an assertion.
    function automatic real active_share(input real moment);
        real elapsed, position, fraction;
        int point;
        elapsed = moment - pd_since;
        if (asleep) begin
            if (elapsed <= fall_delay_s) return active_from;
            return active_from * $exp(-(elapsed - fall_delay_s) / fall_tau_s);
        end
        if (pd_since < 0.0) return 1.0;
        position = elapsed / wake_step_s;
        if (position >= WAKE_POINTS - 1) return 1.0;
        point = $rtoi(position);
        fraction = position - point;
        return (1.0 - fraction) * wake_form[point] + fraction * wake_form[point + 1];
    endfunction

    // Supply current
    function automatic real supply(input real share);
        real running;
        running = supply_base + supply_slope * (msb_amplitude + lsb_amplitude);
        return supply_pd + share * (running - supply_pd);
    endfunction

    // Write both outputs at the current time
    task automatic drive_outputs();
        real share, linear;
        share = active_share(now_s());
        linear = delayed(1'b1, msb_delay_s) + delayed(1'b0, lsb_delay_s);
        vd = pd_level + share * (level(linear) - pd_level);
        ivcc = supply(share);
        if (!finite(vd) || !finite(ivcc)) $fatal(1, "cocpam: output is not finite at %0t", $realtime);
    endtask

    // Follow the inputs, starting each change at the step boundary before it is seen
    // An unknown stream bit or code keeps its last value, and an unknown pd counts as asserted.
    task automatic follow_inputs(input real boundary);
        if (msb_code !== msb_held && !$isunknown(msb_code)) begin
            msb_held = msb_code;
            msb_amplitude = amplitude(1'b1, msb_held);
        end
        if (lsb_code !== lsb_held && !$isunknown(lsb_code)) begin
            lsb_held = lsb_code;
            lsb_amplitude = amplitude(1'b0, lsb_held);
        end
        if (msb !== msb_seen) begin
            msb_from = source(msb_from, msb_target, msb_since, boundary);
            msb_since = boundary;
            msb_target = level_of(msb, msb_target);
            msb_seen = msb;
        end
        if (lsb !== lsb_seen) begin
            lsb_from = source(lsb_from, lsb_target, lsb_since, boundary);
            lsb_since = boundary;
            lsb_target = level_of(lsb, lsb_target);
            lsb_seen = lsb;
        end
        if ((pd !== 1'b0) != asleep) begin
            active_from = active_share(boundary);
            asleep = (pd !== 1'b0);
            pd_since = boundary;
        end
    endtask

    // Settle every state on the inputs present
    task automatic settle();
        real msb_out, lsb_out;
        if (!$isunknown(msb_code)) msb_held = msb_code;
        if (!$isunknown(lsb_code)) lsb_held = lsb_code;
        msb_amplitude = amplitude(1'b1, msb_held);
        lsb_amplitude = amplitude(1'b0, lsb_held);
        msb_nominal = amplitude(1'b1, 4'd8);
        lsb_nominal = amplitude(1'b0, 4'd8);
        msb_seen = msb;
        lsb_seen = lsb;
        msb_target = level_of(msb, -INPUT_V);
        lsb_target = level_of(lsb, -INPUT_V);
        msb_from = msb_target;
        lsb_from = lsb_target;
        msb_since = 0.0;
        lsb_since = 0.0;
        msb_out = pair(1'b1, msb_target);
        lsb_out = pair(1'b0, lsb_target);
        msb_state[0] = msb_out;
        msb_state[1] = 0.0;
        lsb_state[0] = lsb_out;
        lsb_state[1] = 0.0;
        for (int tap = 0; tap < DELAY_STEPS; tap++) begin
            msb_line[tap] = msb_out;
            lsb_line[tap] = lsb_out;
        end
        head = 0;
        asleep = (pd !== 1'b0);
        active_from = asleep ? 0.0 : 1.0;
        pd_since = -1.0;
        drive_outputs();
    endtask

    // Advance every state by one step, holding each input at its value in mid-step
    task automatic advance();
        real middle, msb_in, lsb_in, msb_next, lsb_next;
        middle = now_s() - 0.5 * STEP_S;
        follow_inputs(middle);
        msb_in = pair(1'b1, source(msb_from, msb_target, msb_since, middle));
        lsb_in = pair(1'b0, source(lsb_from, lsb_target, lsb_since, middle));
        msb_next = msb_phi[0] * msb_state[0] + msb_phi[1] * msb_state[1] + msb_gamma[0] * msb_in;
        msb_state[1] = msb_phi[2] * msb_state[0] + msb_phi[3] * msb_state[1] + msb_gamma[1] * msb_in;
        msb_state[0] = msb_next;
        lsb_next = lsb_phi[0] * lsb_state[0] + lsb_phi[1] * lsb_state[1] + lsb_gamma[0] * lsb_in;
        lsb_state[1] = lsb_phi[2] * lsb_state[0] + lsb_phi[3] * lsb_state[1] + lsb_gamma[1] * lsb_in;
        lsb_state[0] = lsb_next;
        head = (head + 1) % DELAY_STEPS;
        msb_line[head] = msb_state[0];
        lsb_line[head] = lsb_state[0];
        drive_outputs();
    endtask

    // Step half a step off the step boundaries, so that inputs changed on a boundary are
    // never raced. Inputs present in the first half step are the starting state.
    initial begin
        vd = 0.0;
        ivcc = 0.0;
        load_parameters();
        check_parameters();
        discretise(1'b1);
        discretise(1'b0);
        settle();
        #(0.5 * STEP_S * 1.0e12);
        settle();
        forever begin
            #(STEP_S * 1.0e12);
            advance();
        end
    end

endmodule
