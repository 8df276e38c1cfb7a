// Real-number model of the ring, injection, samplers, divider and reference around ilcm_ctrl.
// The ring is a phase accumulator whose phase is whole at every lower p1-p3 crossing, running freely between
// reference edges at f(range, band, code), so the model moves from event to event. At each reference edge the
// error e is the time from the injection null to the nearest lower crossing, and with inj_en the pulse pulls the
// ring by PTC(e). Over one cycle this is e[k+1] = e[k] - PTC(e[k]) - d, d = T_ref (f - N f_ref) / f.
`timescale 1ps/1fs

module ilcm_model (
    input  logic [1:0] range_code,
    input  logic [3:0] band,
    input  logic [6:0] dac,
    input  logic       inj_en,
    input  logic [2:0] str,
    input  logic [3:0] p,
    output logic       clk_ref,
    output logic       clk_div,
    output logic       bb,
    output logic       rot
);

    localparam int RANGES = 4;
    localparam int BANDS = 16;
    localparam int CODES = 128;
    localparam int STRENGTHS = 8;
    localparam int PTC_POINTS_MAX = 32;

    // parameters from the file
    real ref_hz;
    real curve [BANDS][4];                    // f = c0 + c1 i + c2 i^2 + c3 i^3 in Hz, i the tuning current in uA
    real current [RANGES][CODES];             // tuning current in uA at each range and DAC code
    int  ptc_points [STRENGTHS];
    real ptc_phase [STRENGTHS][PTC_POINTS_MAX]; // e as a fraction of the ring period, ascending
    real ptc_move [STRENGTHS][PTC_POINTS_MAX];  // seconds the pulse pulls the crossing earlier
    real sampler_offset_s;
    real sample_skew_s;
    real rot_early;                          // rot = 1 while -rot_early < e / T < rot_late
    real rot_late;
    real settle_s;
    string source;
    bit  loaded = 1'b0;

    // stimulus knobs for the testbench
    real ref_period_s;
    bit  reference_running = 1'b1;
    real frequency_offset_hz = 0.0;
    real frequency_scale = 1.0;      // a ring slower or faster than its fit
    real injection_scale = 1.0;      // 0 leaves a pulse with no pull
    real phase_noise_s = 0.0;        // rms walk of the free ring's crossing over one reference period
    int  noise_seed = 1;

    // state
    real phase = 0.0;            // ring cycles at t_phase
    real t_phase = 0.0;
    real frequency = 6.0e9;      // settled free-running frequency in Hz, offset included
    real t_ref_next;
    real t_ref_fall;
    real t_code_read;
    real next_divide_phase;
    real divider_fall_phase;
    int  divide_ratio = 24;

    // per-cycle record
    longint cycle = 0;
    real error_s = 0.0;
    real correction_s = 0.0;
    bit  injected = 1'b0;
    event reference_edge;
    int  trace = 0;

    // parameter file
    task automatic fail(input string why);
        $display("MODEL ERROR %s: %s", source, why);
        $fatal(1, "model parameters refused");
    endtask

    task automatic load(input string path);
        int    file, count, r, b, c, s, k;
        int    curve_seen, current_seen, ptc_seen;
        string line, key;
        real   v0, v1, v2, v3;
        bit    seen_curve [BANDS];
        bit    seen_current [RANGES][CODES];

        source = path;
        file = $fopen(path, "r");
        if (file == 0)
            fail("cannot open");
        ref_hz = 0.0;
        sampler_offset_s = 0.0;
        sample_skew_s = 0.0;
        rot_early = 1.0 / 6.0;
        rot_late = 1.0 / 3.0;
        settle_s = 0.0;
        foreach (ptc_points[i]) ptc_points[i] = 0;
        foreach (seen_curve[i]) seen_curve[i] = 1'b0;
        foreach (seen_current[i, j]) seen_current[i][j] = 1'b0;
        curve_seen = 0;
        current_seen = 0;
        ptc_seen = 0;

        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%s", key);
            if (count != 1)
                continue;
            if (key == "ref_hz") begin
                if ($sscanf(line, "%s %f", key, v0) != 2) fail({"bad line: ", line});
                ref_hz = v0;
            end else if (key == "sampler_offset_s") begin
                if ($sscanf(line, "%s %f", key, v0) != 2) fail({"bad line: ", line});
                sampler_offset_s = v0;
            end else if (key == "sample_skew_s") begin
                if ($sscanf(line, "%s %f", key, v0) != 2) fail({"bad line: ", line});
                sample_skew_s = v0;
            end else if (key == "rot_early") begin
                if ($sscanf(line, "%s %f", key, v0) != 2) fail({"bad line: ", line});
                rot_early = v0;
            end else if (key == "rot_late") begin
                if ($sscanf(line, "%s %f", key, v0) != 2) fail({"bad line: ", line});
                rot_late = v0;
            end else if (key == "settle_s") begin
                if ($sscanf(line, "%s %f", key, v0) != 2) fail({"bad line: ", line});
                settle_s = v0;
            end else if (key == "curve") begin
                if ($sscanf(line, "%s %d %f %f %f %f", key, b, v0, v1, v2, v3) != 6) fail({"bad line: ", line});
                if (b < 0 || b >= BANDS) fail({"index out of range: ", line});
                curve[b][0] = v0;
                curve[b][1] = v1;
                curve[b][2] = v2;
                curve[b][3] = v3;
                if (!seen_curve[b]) curve_seen++;
                seen_curve[b] = 1'b1;
            end else if (key == "current") begin
                if ($sscanf(line, "%s %d %d %f", key, r, c, v0) != 4) fail({"bad line: ", line});
                if (r < 0 || r >= RANGES || c < 0 || c >= CODES) fail({"index out of range: ", line});
                current[r][c] = v0;
                if (!seen_current[r][c]) current_seen++;
                seen_current[r][c] = 1'b1;
            end else if (key == "ptc") begin
                if ($sscanf(line, "%s %d %d %f %f", key, s, k, v0, v1) != 5) fail({"bad line: ", line});
                if (s < 1 || s >= STRENGTHS || k < 0 || k >= PTC_POINTS_MAX) fail({"index out of range: ", line});
                if (k != ptc_points[s]) fail({"ptc points out of order: ", line});
                if (k > 0 && v0 <= ptc_phase[s][k - 1]) fail({"ptc phases not ascending: ", line});
                ptc_phase[s][k] = v0;
                ptc_move[s][k] = v1;
                ptc_points[s]++;
                ptc_seen++;
            end else begin
                fail({"unknown key: ", key});
            end
        end
        $fclose(file);

        if (ref_hz < 1.0e6) fail("no ref_hz");
        if (curve_seen != BANDS) fail($sformatf("%0d of %0d curves", curve_seen, BANDS));
        if (current_seen != RANGES * CODES) fail($sformatf("%0d of %0d DAC currents", current_seen, RANGES * CODES));
        if (ptc_seen == 0) fail("no phase transfer");
        for (int i = 1; i < STRENGTHS; i++)
            if (ptc_points[i] == 1) fail($sformatf("one ptc point at strength %0d", i));
        for (r = 0; r < RANGES; r++)
            for (b = 0; b < BANDS; b++)
                for (c = 0; c < CODES; c += CODES - 1)
                    if (!(frequency_at(r, b, c) > 0.1e9 && frequency_at(r, b, c) < 50.0e9))
                        fail($sformatf("f(%0d, %0d, %0d) = %g Hz", r, b, c, frequency_at(r, b, c)));
        ref_period_s = 1.0 / ref_hz;
        loaded = 1'b1;
    endtask

    // tuning
    function automatic real frequency_at(input int r, input int b, input int c);
        real i;
        i = current[r][c];
        return curve[b][0] + i * (curve[b][1] + i * (curve[b][2] + i * curve[b][3]));
    endfunction

    function automatic real lsb_hz();
        int c;
        c = (dac == 7'd127) ? 126 : int'(dac);
        return frequency_at(range_code, band, c + 1) - frequency_at(range_code, band, c);
    endfunction

    function automatic real free_frequency();
        return frequency_scale * frequency_at(range_code, band, dac) + frequency_offset_hz;
    endfunction

    // phase transfer
    // A strength without its own table scales the nearest measured one below it by the segment count, and
    // strength 0 has no pulse.
    function automatic real ptc(input real error, input real period, input int strength);
        int  s, k;
        real x, weight;
        s = strength;
        while (s > 0 && ptc_points[s] == 0)
            s--;
        if (s == 0)
            return 0.0;
        weight = real'(strength) / real'(s);
        x = error / period;
        if (x <= ptc_phase[s][0])
            return weight * ptc_move[s][0];
        for (k = 1; k < ptc_points[s]; k++)
            if (x <= ptc_phase[s][k])
                return weight * (ptc_move[s][k - 1] + (ptc_move[s][k] - ptc_move[s][k - 1])
                                 * (x - ptc_phase[s][k - 1]) / (ptc_phase[s][k] - ptc_phase[s][k - 1]));
        return weight * ptc_move[s][ptc_points[s] - 1];
    endfunction

    // testbench controls
    task automatic reference_step(input real seconds);
        t_ref_next += seconds;
        t_ref_fall += seconds;
    endtask

    // The next reference edge will see the error asked for, at the frequency the ring runs now.
    task automatic align_next_edge(input real error);
        real now, ahead;
        now = $realtime * 1.0e-12;
        advance(now);
        ahead = phase + frequency * (t_ref_next - now);
        phase += ($floor(ahead + 0.5) - error * frequency) - ahead;
    endtask

    // The starver RC settled at a DAC code with the present range and band, as a deck started from its preset
    // voltages would be. The code is given, because the DAC output may already be dithering about it.
    task automatic settle_codes(input int code);
        advance($realtime * 1.0e-12);
        frequency = frequency_scale * frequency_at(range_code, band, code) + frequency_offset_hz;
    endtask

    // The divider's next rising edge half a ring period from now, so that a case does not inherit the count of
    // the one before.
    task automatic restart_divider();
        advance($realtime * 1.0e-12);
        clk_div = 1'b0;
        next_divide_phase = phase + 0.5;
    endtask

    // ring between events
    task automatic advance(input real t);
        phase += frequency * (t - t_phase);
        t_phase = t;
    endtask

    task automatic wait_until(input real t);
        real now;
        now = $realtime * 1.0e-12;
        if (t > now)
            #((t - now) * 1.0e12);
    endtask

    function automatic real divider_time();
        return t_phase + (((clk_div) ? divider_fall_phase : next_divide_phase) - phase) / frequency;
    endfunction

    // reference edge
    task automatic reference_rise();
        real period, fraction, sample;
        bit  inject;
        int  strength;

        // random phase noise, a seeded kick a reference period
        if (phase_noise_s > 0.0)
            phase += phase_noise_s * frequency * real'($dist_normal(noise_seed, 0, 1000000)) * 1.0e-6;

        period = 1.0 / frequency;
        fraction = phase - $floor(phase + 0.5);
        error_s = -fraction * period;
        sample = error_s - sample_skew_s + sampler_offset_s;
        inject = inj_en;
        strength = str;

        correction_s = 0.0;
        if (inject === 1'b1) begin
            correction_s = injection_scale * ptc(error_s, period, strength);
            phase += correction_s * frequency;
        end
        injected = (inject === 1'b1);

        if (trace != 0)
            $fwrite(trace, "%0d %.6e %.6e %.6e %0d %0d %0d %b %b\n", cycle, t_phase, error_s, correction_s,
                    range_code, band, dac, bb, rot);
        cycle++;

        // The samplers decide after the edge, so the logic takes this decision on the next edge.
        clk_ref = 1'b1;
        bb  <= (sample > 0.0);
        rot <= (fraction < rot_early) && (fraction > -rot_late);
    endtask

    // scheduler
    initial begin
        string path;
        real   t_divider, t_next, settled, target;

        clk_ref = 1'b0;
        clk_div = 1'b0;
        bb = 1'b0;
        rot = 1'b1;
        if ($value$plusargs("model_trace=%s", path)) begin
            trace = $fopen(path, "w");
            $fwrite(trace, "# cycle time_s error_s correction_s range band dac bb rot\n");
        end
        void'($value$plusargs("phase_noise_s=%f", phase_noise_s));
        void'($value$plusargs("noise_seed=%d", noise_seed));
        if (!loaded) begin
            if (!$value$plusargs("model_parameters=%s", path))
                fail("no +model_parameters");
            load(path);
        end

        frequency = free_frequency();
        t_ref_next = 1.0e-9;
        t_ref_fall = t_ref_next + ref_period_s / 2.0;
        t_code_read = 1.0;
        next_divide_phase = 0.5;
        divider_fall_phase = next_divide_phase + 12.0;

        forever begin
            t_divider = divider_time();
            t_next = t_ref_next;
            if (t_ref_fall < t_next) t_next = t_ref_fall;
            if (t_code_read < t_next) t_next = t_code_read;
            if (t_divider < t_next) t_next = t_divider;
            wait_until(t_next);
            advance(t_next);

            if (t_next == t_divider) begin
                // divider: one rising edge every N ring periods, the count taken at the rising edge
                if (!clk_div) begin
                    divide_ratio = 16 + int'(p);
                    divider_fall_phase = next_divide_phase + $floor(divide_ratio / 2.0);
                    next_divide_phase += divide_ratio;
                    clk_div = 1'b1;
                end else begin
                    clk_div = 1'b0;
                end
            end else if (t_next == t_code_read) begin
                // codes settle through the starver RC, one step a reference period
                target = free_frequency();
                settled = (settle_s > 0.0) ? 1.0 - $exp(-ref_period_s / settle_s) : 1.0;
                frequency += (target - frequency) * settled;
                t_code_read = 1.0;
            end else if (t_next == t_ref_fall) begin
                clk_ref = 1'b0;
                t_ref_fall = 1.0;
            end else begin
                t_code_read = t_ref_next + 2.0e-12;
                if (reference_running) begin
                    reference_rise();
                    t_ref_fall = t_ref_next + ref_period_s / 2.0;
                    t_ref_next += ref_period_s;
                    -> reference_edge;
                end else begin
                    t_ref_next += ref_period_s;
                end
            end
        end
    end

endmodule
