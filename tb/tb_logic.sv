// Self-checking testbench of ilcm_ctrl closed around the loop model
`timescale 1ps/1fs

module tb_logic;
    localparam logic [3:0] ADDR_N           = 4'h0;
    localparam logic [3:0] ADDR_MODE        = 4'h1;
    localparam logic [3:0] ADDR_ACCUMULATOR = 4'h8;    // low word, the whole accumulator at 8 fraction bits

    localparam logic [3:0] STATE_BAND   = 4'd1;
    localparam logic [3:0] STATE_INJECT = 4'd3;
    localparam logic [3:0] STATE_TRACK  = 4'd4;
    localparam logic [3:0] STATE_FLL    = 4'd5;

    localparam real REF_HZ = 250.0e6;
    localparam real LOCK_LIMIT_US = 10.0;
    localparam real SEARCH_LIMIT_US = 20.0;
    localparam real CAL_FAIL_LIMIT_US = 40.0;
    localparam real FLL_FAIL_LIMIT_US = 60.0;
    localparam int  RELOCK_LIMIT = 1000;

    logic        clk_ref, clk_div, bb, rot;
    logic        rst_n;
    logic        bus_we = 1'b0;
    logic [3:0]  bus_addr = ADDR_ACCUMULATOR;
    logic [15:0] bus_wdata = '0;
    logic [15:0] bus_rdata;
    logic        strap_track = 1'b0;
    logic [1:0]  strap_range = 2'd2;
    logic [3:0]  strap_band = 4'd8;
    logic [6:0]  strap_dac = 7'd64;
    logic [7:0]  strap_fraction = 8'd0;
    logic [1:0]  range_code;
    logic [3:0]  band;
    logic [6:0]  dac;
    logic        inj_en;
    logic [2:0]  str;
    logic [3:0]  p;
    logic        lock, lor, cal_fail, err;
    logic [3:0]  state;

    ilcm_ctrl dut (.*);
    ilcm_model ring (.range_code, .band, .dac, .inj_en, .str, .p, .clk_ref, .clk_div, .bb, .rot);

    // case bookkeeping
    string cases_dir = "tests/cases";
    string case_name;
    int    failures = 0;
    int    cases = 0;
    int    case_failures;
    int    n_target = 24;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("  FAIL %s: %s (at %.3f us)", case_name, what, $realtime * 1.0e-6);
        end else begin
            $display("  ok   %s", what);
        end
    endtask

    task automatic begin_case(input string name, input string corner, input real start_error);
        case_name = name;
        case_failures = 0;
        $display("case %s at %s", name, corner);
        rst_n = 1'b0;
        strap_track = 1'b0;
        bus_we = 1'b0;
        bus_addr = ADDR_ACCUMULATOR;
        ring.load({cases_dir, "/model_", corner, ".txt"});
        ring.frequency_scale = 1.0;
        ring.injection_scale = 1.0;
        ring.frequency_offset_hz = 0.0;
        ring.reference_running = 1'b1;
        n_target = 24;
        wait_ns(20.0);
        ring.restart_divider();
        align(start_error);
    endtask

    task automatic end_case();
        cases++;
        $display("case %s: %s", case_name, (case_failures == 0) ? "pass" : "FAIL");
    endtask

    // a further case on the running loop, without a reset
    task automatic next_case(input string name);
        case_name = name;
        case_failures = 0;
        $display("case %s", name);
    endtask

    // time and bus
    task automatic wait_ns(input real ns);
        #(ns * 1.0e3);
    endtask

    task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        bus_addr  = address;
        bus_wdata = data;
        bus_we    = 1'b1;
        @(negedge clk_ref);
        bus_we   = 1'b0;
        bus_addr = ADDR_ACCUMULATOR;
    endtask

    // Polled every nanosecond, so a stopped reference cannot stall a wait.
    task automatic wait_lock(input real limit_us, output real taken_us, output bit locked);
        real start;
        start = $realtime;
        while (!lock && ($realtime - start) < limit_us * 1.0e6)
            wait_ns(1.0);
        locked = lock;
        taken_us = ($realtime - start) * 1.0e-6;
    endtask

    task automatic wait_cal_fail(input real limit_us, output real taken_us, output bit failed);
        real start;
        start = $realtime;
        while (!cal_fail && ($realtime - start) < limit_us * 1.0e6)
            wait_ns(1.0);
        failed = cal_fail;
        taken_us = ($realtime - start) * 1.0e-6;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input real limit_us, output bit reached);
        real start;
        start = $realtime;
        while (state != wanted && ($realtime - start) < limit_us * 1.0e6)
            wait_ns(1.0);
        reached = (state == wanted);
    endtask

    // The ring is on frequency when its free-running frequency is within the injection's reach of N f_ref.
    function automatic bit ring_on(input int n, input real tolerance);
        real ratio;
        ratio = ring.frequency / (n * REF_HZ);
        return (ratio > 1.0 - tolerance) && (ratio < 1.0 + tolerance);
    endfunction

    // Lock must hold, in TRACK and on N, over every reference edge of the span; the mean error is returned.
    task automatic hold_lock(input int edges, output bit held, output real mean_error);
        real sum;
        bit  good;
        held = 1'b1;
        sum = 0.0;
        repeat (edges) begin
            @(ring.reference_edge);
            good = lock && !lor && inj_en && (state == STATE_TRACK) && ring_on(n_target, 0.002);
            if (held && !good)
                $display("  %s: first edge off lock: lock %b lor %b inj_en %b state %0d ring at %.5f of N f_ref",
                         case_name, lock, lor, inj_en, state, ring.frequency / (n_target * REF_HZ));
            held &= good;
            sum += ring.error_s;
        end
        mean_error = sum / edges;
    endtask

    // The next reference edge sees the error asked for. The codes are read 2 ps after an edge, so this waits 3.
    task automatic align(input real error);
        @(ring.reference_edge);
        #3;
        ring.align_next_edge(error);
    endtask

    // Band and code at range 2 nearest a frequency, from the loaded fit.
    task automatic nearest_setting(input real target, output int best_band, output int best_code);
        real miss, best_miss;
        best_miss = 1.0e30;
        for (int b = 0; b < 16; b++)
            for (int c = 8; c < 120; c++) begin
                miss = ring.frequency_at(2, b, c) - target;
                miss = (miss < 0.0) ? -miss : miss;
                if (miss < best_miss) begin
                    best_miss = miss;
                    best_band = b;
                    best_code = c;
                end
            end
    endtask

    // a ring must never show lock away from N
    bit harmonic_watch = 1'b0;
    int harmonic_locks = 0;

    always @(ring.reference_edge)
        if (harmonic_watch && lock && !ring_on(n_target, 0.01))
            harmonic_locks++;

    // state changes, with +trace_states
    bit trace_states = 1'b0;

    always @(state)
        if (trace_states)
            $display("  %.3f us: state %0d, range %0d band %0d dac %0d, ring at %.5f of N f_ref", $realtime * 1.0e-6,
                     state, range_code, band, dac, ring.frequency / (n_target * REF_HZ));

    // unknown output bits at every edge of both clocks once reset has been asserted
    logic [41:0] all_outputs;
    int unknown_outputs = 0;
    bit unknown_watch = 1'b0;

    assign all_outputs = {range_code, band, dac, inj_en, str, p, lock, lor, cal_fail, err, state, bus_rdata};

    always @(posedge clk_ref or posedge clk_div)
        if (unknown_watch)
            for (int i = 0; i < $bits(all_outputs); i++)
                if ($isunknown(all_outputs[i])) begin
                    if (unknown_outputs == 0)
                        $display("  first unknown output bit %0d at %.3f ns", i, $realtime * 1.0e-3);
                    unknown_outputs++;
                end

    string corner_names [3] = '{"tt", "ss", "ff"};
    int    n_values [3] = '{20, 24, 28};

    // An FLL ring that drifts fast: every edge the offset is reset so that the ring at its present code runs 0.30%
    // above N f_ref, which reads 256 or 257 a window and walks the DAC down.
    bit drift_fast = 1'b0;

    always @(ring.reference_edge)
        if (drift_fast)
            ring.frequency_offset_hz = 1.0030 * 24.0 * REF_HZ
                                       - ring.frequency_scale * ring.frequency_at(range_code, band, dac);

    task automatic wait_rail(input real limit_us, output bit reached);
        real start;
        start = $realtime;
        while (dac != 7'd0 && dac != 7'd127 && state == STATE_FLL && ($realtime - start) < limit_us * 1.0e6)
            wait_ns(1.0);
        reached = (dac == 7'd0 || dac == 7'd127);
    endtask

    // Largest step of the rotation search as a fraction of the frequency. The move onto the interpolated start
    // is not a step, so only a change between two cycles both inside the search counts.
    bit  step_watch = 1'b0;
    real largest_step, ratio;
    logic [6:0] dac_seen;
    bit  rotating_seen = 1'b0;

    always @(posedge clk_ref) begin
        if (step_watch && rotating_seen && state == 4'd2 && dut.step == 3'd3 && dac != dac_seen) begin
            ratio = ring.frequency_at(range_code, band, dac) / ring.frequency_at(range_code, band, dac_seen);
            ratio = (ratio > 1.0) ? ratio - 1.0 : 1.0 / ratio - 1.0;
            if (ratio > largest_step)
                largest_step = ratio;
        end
        rotating_seen = (state == 4'd2 && dut.step == 3'd3);
        dac_seen = dac;
    end

    // The largest relative LSB, over the three fits, at any range and band whose DAC reaches the target inside
    // its end margins, read at the code nearest the target.
    task automatic largest_lsb(input real target, output string corner, output real largest);
        real lsb, miss, best_miss;
        int  best_code;
        largest = 0.0;
        foreach (corner_names[c]) begin
            ring.load({cases_dir, "/model_", corner_names[c], ".txt"});
            for (int r = 0; r < 4; r++)
                for (int b = 0; b < 16; b++)
                    if (ring.frequency_at(r, b, 12) <= target && ring.frequency_at(r, b, 115) >= target) begin
                        best_miss = 1.0e30;
                        for (int code = 12; code <= 115; code++) begin
                            miss = ring.frequency_at(r, b, code) - target;
                            miss = (miss < 0.0) ? -miss : miss;
                            if (miss < best_miss) begin
                                best_miss = miss;
                                best_code = code;
                            end
                        end
                        lsb = ring.frequency_at(r, b, best_code + 1) / ring.frequency_at(r, b, best_code) - 1.0;
                        if (lsb > largest) begin
                            largest = lsb;
                            corner = corner_names[c];
                        end
                    end
        end
    endtask

    // DAC current steps about code 64 scaled at every range
    task automatic stretch_dac(input real factor);
        real middle;
        for (int r = 0; r < 4; r++) begin
            middle = ring.current[r][64];
            for (int code = 0; code < 128; code++)
                ring.current[r][code] = middle + factor * (ring.current[r][code] - middle);
        end
    endtask

    // Tracking through a frequency step: TRACK must hold on every edge, and the cycles until lock is back are
    // returned (0 when it never dropped, -1 when it is not back by the end). Injection is off after a slip until
    // the ring is back near the null, and those edges are counted.
    task automatic track_step(input int span, output bit stayed, output int injection_off, output int slips,
                              output int relock);
        bit dropped, rot_before;
        stayed = 1'b1;
        injection_off = 0;
        slips = 0;
        relock = 0;
        dropped = 1'b0;
        rot_before = rot;
        for (int k = 1; k <= span; k++) begin
            @(ring.reference_edge);
            stayed &= (state == STATE_TRACK);
            injection_off += !inj_en;
            slips += (rot_before && !rot);
            rot_before = rot;
            if (!lock && !dropped) begin
                dropped = 1'b1;
                relock = -1;
            end
            if (lock && dropped && relock < 0)
                relock = k;
        end
        if (!lock)
            relock = -1;
    endtask


    // A ring held at a fixed ratio of N f_ref whatever its codes, for FLL-only runs that cannot reach N.
    bit  hold_ratio = 1'b0;
    real held_ratio = 1.0;

    always @(ring.reference_edge)
        if (hold_ratio)
            ring.frequency_offset_hz = held_ratio * n_target * REF_HZ
                                       - ring.frequency_scale * ring.frequency_at(range_code, band, dac);

    // passes through BAND, counted on entry
    int band_entries = 0;
    logic [3:0] state_seen = 4'd0;

    always @(posedge clk_ref) begin
        if (state == STATE_BAND && state_seen != STATE_BAND)
            band_entries++;
        state_seen = state;
    end

    // The sum of rotation steps over FINE's half-code window, kept here in an int beside the controller's own.
    int  half_window_sum = 0;
    int  half_window_seen = 0;
    int  half_window_controller = 0;
    int  half_window_first = 0;

    always @(posedge clk_ref) begin
        if (dut.current_state == 4'd2 && dut.step == 3'd3 && dut.half_step && dut.settle_count == '0
            && !dut.lor_ref && rst_n) begin
            half_window_sum = (dut.window_count == '0) ? int'(dut.rotation_step)
                                                         : half_window_sum + int'(dut.rotation_step);
            if (dut.window_last) begin
                if (half_window_seen == 0) begin
                    half_window_first = half_window_sum;
                    half_window_controller = int'(dut.rotation_total);
                end
                half_window_seen++;
            end
        end
    end

    // A shift of the ring's free-running frequency as the first half-code window starts.
    bit  shift_at_half = 1'b0;
    real shift_lsb = 0.0;
    real shift_hz = 0.0;

    always @(posedge clk_ref)
        if (shift_at_half && dut.current_state == 4'd2 && dut.step == 3'd3 && dut.half_step) begin
            shift_hz = shift_lsb * ring.lsb_hz();
            ring.frequency_offset_hz += shift_hz;
            shift_at_half = 1'b0;
        end

    // Reference edges, counted while the reference runs.
    int reference_edges = 0;

    always @(ring.reference_edge)
        reference_edges++;

    // lor may clear only on an acknowledge that the reference domain gave after the flag was set.
    bit acknowledged = 1'b0;
    bit acknowledged_at_clear = 1'b0;

    always @(posedge lor)
        acknowledged = 1'b0;

    always @(dut.lor_ack_ref)
        if (lor)
            acknowledged = 1'b1;

    always @(negedge lor)
        acknowledged_at_clear = acknowledged;

    // A dropout of the given length, with lor, lock and injection read at its end.
    task automatic dropout(input real ns, output bit set);
        ring.reference_running = 1'b0;
        wait_ns(ns);
        set = lor && !lock && !inj_en;
        ring.reference_running = 1'b1;
    endtask

    // case bodies
    real taken, mean_error, fast_hz, return_time, lsb_largest, stretch;
    string lsb_corner;
    bit  reached, held, locked, failed, stayed;
    int  best_band, best_code, decisions_late, code_before, edges, slips, relock_cycles;
    real relock_sizes [4] = '{1.0, 1.5, 2.0, 2.5};
    string relock_name;
    bit  set_first, set_second;

    task automatic cold_start(input int n, output bit got, output real time_us);
        @(negedge clk_ref);
        rst_n = 1'b1;
        // The register bank leaves reset two reference edges after rst_n, through its synchroniser.
        if (n != 24) begin
            repeat (4) @(negedge clk_ref);
            bus_write(ADDR_N, 16'(n));
        end
        check(p == 4'(n - 16), $sformatf("divider programmed for N %0d (p %0d)", n, p));
        n_target = n;
        wait_lock(SEARCH_LIMIT_US, time_us, got);
    endtask

    initial begin
        rst_n = 1'b0;
        void'($value$plusargs("cases=%s", cases_dir));
        trace_states = $test$plusargs("trace_states");
        wait_ns(1.0);
        unknown_watch = 1'b1;

        // cold start at each corner and N
        foreach (corner_names[c])
            foreach (n_values[k]) begin
                begin_case($sformatf("cold_start_%s_n%0d", corner_names[c], n_values[k]), corner_names[c], 0.0);
                cold_start(n_values[k], locked, taken);
                check(locked, $sformatf("locks (%.2f us)", taken));
                check(taken <= LOCK_LIMIT_US, $sformatf("locks within %.0f us (%.2f us)", LOCK_LIMIT_US, taken));
                hold_lock(256, held, mean_error);
                check(held, "holds lock in TRACK on N for four windows");
                check(mean_error < 4.0e-12 && mean_error > -4.0e-12,
                      $sformatf("mean error within 4 ps (%.2f ps)", mean_error * 1.0e12));
                end_case();
            end

        // starting phase swept over one ring period
        for (int k = 0; k < 8; k++) begin
            begin_case($sformatf("phase_sweep_%0d", k), "tt", (real'(k) / 8.0 - 0.5) / (24.0 * REF_HZ));
            cold_start(24, locked, taken);
            check(locked && taken <= LOCK_LIMIT_US, $sformatf("locks within %.0f us (%.2f us)", LOCK_LIMIT_US, taken));
            hold_lock(128, held, mean_error);
            check(held, "holds lock for two windows");
            end_case();
        end

        // target at the bottom and top of a band
        for (int k = 0; k < 2; k++) begin
            begin_case((k == 0) ? "band_edge_bottom" : "band_edge_top", "tt", 0.0);
            ring.frequency_scale = 24.0 * REF_HZ / ring.frequency_at(2, 8, (k == 0) ? 3 : 124);
            cold_start(24, locked, taken);
            check(locked && taken <= LOCK_LIMIT_US, $sformatf("locks within %.0f us (%.2f us)", LOCK_LIMIT_US, taken));
            hold_lock(128, held, mean_error);
            check(held, "holds lock for two windows");
            end_case();
        end

        // calibration that cannot succeed: a ring too slow for N f_ref at every code
        begin_case("cal_fail_unreachable", "tt", 0.0);
        ring.frequency_scale = 0.5;
        harmonic_watch = 1'b1;
        rst_n = 1'b1;
        wait_cal_fail(CAL_FAIL_LIMIT_US, taken, failed);
        check(failed, $sformatf("cal_fail within %.0f us (%.2f us)", CAL_FAIL_LIMIT_US, taken));
        stayed = 1'b1;
        repeat (500) begin
            @(ring.reference_edge);
            stayed &= cal_fail && !inj_en && !lock;
        end
        check(stayed, "cal_fail holds with injection off and no lock");
        check(harmonic_locks == 0, "no lock off frequency");
        harmonic_watch = 1'b0;
        end_case();

        // calibration that cannot succeed: a pulse that does not pull the ring
        begin_case("cal_fail_no_injection", "tt", 0.0);
        ring.injection_scale = 0.0;
        rst_n = 1'b1;
        wait_cal_fail(CAL_FAIL_LIMIT_US, taken, failed);
        check(failed, $sformatf("cal_fail within %.0f us (%.2f us)", CAL_FAIL_LIMIT_US, taken));
        repeat (8) @(ring.reference_edge);
        check(!inj_en && !lock, "injection off and no lock after cal_fail");
        end_case();

        // tracking direction: a ring half an LSB fast drifts early, so bb = 0 and the DAC comes down
        begin_case("track_direction_fast_ring", "tt", 0.0);
        nearest_setting(24.0 * REF_HZ, best_band, best_code);
        strap_track = 1'b1;
        strap_band = 4'(best_band);
        strap_dac = 7'(best_code);
        ring.frequency_offset_hz = 24.0 * REF_HZ - ring.frequency_at(2, best_band, best_code);
        ring.frequency_offset_hz += 0.5 * (ring.frequency_at(2, best_band, best_code + 1)
                                           - ring.frequency_at(2, best_band, best_code));
        rst_n = 1'b1;
        wait_state(STATE_TRACK, 1.0, reached);
        check(reached, "strapped start reaches TRACK");
        // The ring would otherwise still be settling from the reset codes, several LSB fast.
        @(ring.reference_edge);
        #3;
        ring.settle_codes(best_code);
        align(0.0);
        code_before = bus_rdata;
        decisions_late = 0;
        repeat (16) begin
            @(ring.reference_edge);
            decisions_late += bb;
        end
        check(decisions_late <= 2, $sformatf("early decisions (%0d of 16 late)", decisions_late));
        check(int'(bus_rdata) < code_before, $sformatf("accumulator moves down (%.3f to %.3f)",
                                                       code_before / 256.0, bus_rdata / 256.0));
        end_case();

        // loss and return of the reference during BAND
        begin_case("lor_in_band", "tt", 0.0);
        rst_n = 1'b1;
        wait_state(STATE_BAND, 2.0, reached);
        check(reached, "BAND reached");
        ring.reference_running = 1'b0;
        wait_ns(200.0);
        check(lor && !inj_en && !lock, "lor set, injection off, no lock");
        ring.reference_running = 1'b1;
        wait_ns(100.0);
        check(!lor, "lor clears after the return");
        wait_lock(SEARCH_LIMIT_US, taken, locked);
        check(locked && taken <= LOCK_LIMIT_US, $sformatf("locks after the return (%.2f us)", taken));
        end_case();

        // loss and return of the reference during TRACK
        begin_case("lor_in_track", "tt", 0.0);
        cold_start(24, locked, taken);
        check(locked, "locks before the loss");
        ring.reference_running = 1'b0;
        wait_ns(80.0);
        check(lor && !lock && !inj_en, "lor set, lock cleared, injection off");
        wait_ns(120.0);
        check(lor && !lock, "lock stays cleared while the reference is gone");
        ring.reference_running = 1'b1;
        wait_ns(100.0);
        check(!lor, "lor clears after the return");
        wait_lock(SEARCH_LIMIT_US, taken, locked);
        check(locked && taken <= LOCK_LIMIT_US, $sformatf("locks again after the return (%.2f us)", taken));
        end_case();

        // a write of N while locked
        begin_case("write_n_while_locked", "tt", 0.0);
        cold_start(24, locked, taken);
        check(locked, "locks at N 24");
        bus_write(ADDR_N, 16'd25);
        n_target = 25;
        repeat (2) @(ring.reference_edge);
        check(!lock, "lock drops on the write");
        harmonic_watch = 1'b1;
        wait_lock(SEARCH_LIMIT_US, taken, locked);
        check(locked && taken <= LOCK_LIMIT_US, $sformatf("locks at N 25 (%.2f us)", taken));
        hold_lock(128, held, mean_error);
        check(held, "holds lock on 25 f_ref");
        check(harmonic_locks == 0, "no lock off frequency");
        harmonic_watch = 1'b0;
        end_case();

        // N outside 20..28 refused
        begin_case("n_out_of_range", "tt", 0.0);
        cold_start(24, locked, taken);
        check(locked, "locks at N 24");
        bus_write(ADDR_N, 16'd29);
        repeat (2) @(ring.reference_edge);
        check(err && p == 4'd8 && lock, "N of 29 sets err, keeps p and lock");
        bus_write(ADDR_N, 16'd19);
        repeat (2) @(ring.reference_edge);
        check(err && p == 4'd8 && lock, "N of 19 sets err, keeps p and lock");
        end_case();

        // FLL-only and back
        begin_case("fll_only_both_ways", "tt", 0.0);
        cold_start(24, locked, taken);
        check(locked, "locks in ILCM mode");
        bus_write(ADDR_MODE, 16'd1);
        wait_ns(SEARCH_LIMIT_US * 1.0e3);
        stayed = 1'b1;
        repeat (256) begin
            @(ring.reference_edge);
            stayed &= !inj_en && ring_on(24, 0.002);
        end
        check(stayed, $sformatf("FLL-only holds the ring within 0.2%% of N f_ref with injection off (%.4f)",
                                ring.frequency / (24.0 * REF_HZ)));
        bus_write(ADDR_MODE, 16'd0);
        wait_lock(SEARCH_LIMIT_US, taken, locked);
        check(locked && taken <= LOCK_LIMIT_US, $sformatf("locks again in ILCM mode (%.2f us)", taken));
        end_case();

        // a 2-LSB free-running frequency step and the step back relock in TRACK at every corner's fit
        foreach (corner_names[c]) begin
            begin_case($sformatf("step_2lsb_relock_%s", corner_names[c]), corner_names[c], 0.0);
            cold_start(24, locked, taken);
            check(locked, "locks before the steps");
            hold_lock(128, held, mean_error);
            for (int k = 0; k < 2; k++) begin
                ring.frequency_offset_hz = (k == 0) ? 2.0 * ring.lsb_hz() : 0.0;
                track_step(1000, stayed, edges, slips, relock_cycles);
                check(stayed, $sformatf("stays in TRACK after the %s2-LSB step (%0d slips, %0d cycles with injection off)",
                                        (k == 0) ? "+" : "-", slips, edges));
                check(relock_cycles >= 0 && lock, $sformatf("locked again within 1000 cycles of the %s2-LSB step (%0d cycles)",
                                                     (k == 0) ? "+" : "-", relock_cycles));
            end
            end_case();
        end

        // FLL-only: a ring that drifts until the DAC sits at a rail restarts BAND and comes back on frequency
        begin_case("fll_rail_restarts", "tt", 0.0);
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        bus_write(ADDR_MODE, 16'd1);
        wait_state(STATE_FLL, SEARCH_LIMIT_US, reached);
        check(reached, "reaches FLL");
        code_before = dac;
        drift_fast = 1'b1;
        wait_rail(3.0 * code_before * 300.0 * 4.0e-3, reached);
        check(reached, $sformatf("the drift walks the DAC from %0d to a rail", code_before));
        wait_state(STATE_BAND, 4.0, reached);
        drift_fast = 1'b0;
        check(reached, "a window at the rail restarts BAND");
        wait_state(STATE_FLL, SEARCH_LIMIT_US, reached);
        repeat (600) @(ring.reference_edge);
        check(reached && state == STATE_FLL && ring_on(24, 0.002),
              $sformatf("FLL again with the ring within 0.2%% of N f_ref (%.4f, band %0d, DAC %0d)",
                        ring.frequency / (24.0 * REF_HZ), band, dac));
        end_case();

        // a retry looks for the null only after its settling wait
        begin_case("retry_alignment_waits", "tt", 0.0);
        @(negedge clk_ref);
        rst_n = 1'b1;
        wait_state(STATE_INJECT, SEARCH_LIMIT_US, reached);
        while (!(state == STATE_INJECT && dut.step == 3'd1 && inj_en))
            @(ring.reference_edge);
        repeat (20) @(ring.reference_edge);
        force rot = 1'b0;
        edges = 0;
        while (inj_en && edges < 8) begin
            @(ring.reference_edge);
            #1;
            edges++;
        end
        release rot;
        check(!inj_en && state == STATE_INJECT, "a slip in the check window turns injection off for a retry");
        edges = 0;
        while (!inj_en && edges < 1000) begin
            @(ring.reference_edge);
            #1;
            edges++;
        end
        check(state == STATE_INJECT && inj_en && edges > dut.SETTLE_TAU,
              $sformatf("injection back on only after the %0d-cycle settling wait (%0d cycles)", dut.SETTLE_TAU, edges));
        wait_lock(SEARCH_LIMIT_US, taken, locked);
        check(locked, $sformatf("locks after the retry (%.2f us)", taken));
        end_case();

        // N = 28 with the DAC stretched to the largest LSB that any corner's fit shows at 7.0 GHz
        begin_case("cold_start_n28_largest_lsb", "tt", 0.0);
        largest_lsb(7.0e9, lsb_corner, lsb_largest);
        ring.load({cases_dir, "/model_", lsb_corner, ".txt"});
        nearest_setting(7.0e9, best_band, best_code);
        stretch = lsb_largest / (ring.frequency_at(2, best_band, best_code + 1) / ring.frequency_at(2, best_band, best_code) - 1.0);
        if (stretch > 1.0)
            stretch_dac(stretch);
        $display("  largest LSB at 7.0 GHz %.4f%% (%s fit), DAC steps stretched x%.3f", lsb_largest * 100.0, lsb_corner,
                 (stretch > 1.0) ? stretch : 1.0);
        step_watch = 1'b1;
        largest_step = 0.0;
        cold_start(28, locked, taken);
        step_watch = 1'b0;
        check(locked && taken <= LOCK_LIMIT_US, $sformatf("locks within %.0f us (%.2f us)", LOCK_LIMIT_US, taken));
        check(largest_step > 0.0 && largest_step <= 1.0 / (4.0 * 28.0),
              $sformatf("every rotation step within 1/(4N) of the frequency (largest %.3f%%, bound %.3f%%)",
                        largest_step * 100.0, 100.0 / (4.0 * 28.0)));
        $display("  locked at range %0d band %0d DAC %0d, LSB %.4f%%", range_code, band, dac,
                 (ring.frequency_at(range_code, band, dac + 1) / ring.frequency_at(range_code, band, dac) - 1.0) * 100.0);
        hold_lock(256, held, mean_error);
        check(held, "holds lock in TRACK on N for four windows");
        end_case();

        // the ring injection-locked on the wrong harmonic (25 f_ref at N = 24)
        begin_case("wrong_harmonic", "tt", 0.0);
        nearest_setting(25.0 * REF_HZ, best_band, best_code);
        strap_track = 1'b1;
        strap_band = 4'(best_band);
        strap_dac = 7'(best_code);
        rst_n = 1'b1;
        wait_state(STATE_TRACK, 1.0, reached);
        check(reached, "strapped start on 25 f_ref reaches TRACK");
        strap_track = 1'b0;
        harmonic_watch = 1'b1;
        wait_lock(SEARCH_LIMIT_US, taken, locked);
        check(locked && ring_on(24, 0.002), $sformatf("leaves the harmonic and locks on N (%.2f us, %.4f)",
                                                      taken, ring.frequency / (24.0 * REF_HZ)));
        check(harmonic_locks == 0, $sformatf("no lock on the harmonic (%0d edges)", harmonic_locks));
        harmonic_watch = 1'b0;
        end_case();


        // Relock sweep: a free-running step of 1.0 to 2.5 LSB up and back at N = 20, 24 and 28 on every fit must
        // relock in TRACK within 1000 cycles.
        foreach (corner_names[c])
            foreach (n_values[k])
                foreach (relock_sizes[j]) begin
                    relock_name = $sformatf("relock_%s_n%0d_%0dp%0dlsb", corner_names[c], n_values[k],
                                            int'($floor(relock_sizes[j])),
                                            int'(10.0 * (relock_sizes[j] - $floor(relock_sizes[j]))));
                    if (j == 0) begin
                        begin_case(relock_name, corner_names[c], 0.0);
                        cold_start(n_values[k], locked, taken);
                        check(locked, $sformatf("locks before the steps (%.2f us)", taken));
                    end else begin
                        next_case(relock_name);
                    end
                    if (!(lock && state == STATE_TRACK)) begin
                        wait_lock(SEARCH_LIMIT_US, taken, locked);
                        check(locked, $sformatf("locks again before the steps (%.2f us)", taken));
                    end
                    hold_lock(128, held, mean_error);
                    for (int sign = 0; sign < 2; sign++) begin
                        ring.frequency_offset_hz = (sign == 0) ? relock_sizes[j] * ring.lsb_hz() : 0.0;
                        track_step(RELOCK_LIMIT, stayed, edges, slips, relock_cycles);
                        $display({"  figure %s %s%.1f LSB: relock %0d cycles, %0d slips, ",
                                  "%0d cycles with injection off, state %0d"},
                                 case_name, (sign == 0) ? "+" : "-", relock_sizes[j], relock_cycles, slips,
                                 edges, state);
                        check(stayed && relock_cycles >= 0 && lock,
                              $sformatf("relocks in TRACK within %0d cycles of the %s%.1f-LSB step (%0d cycles, state %0d)",
                                        RELOCK_LIMIT, (sign == 0) ? "+" : "-", relock_sizes[j], relock_cycles,
                                        state));
                    end
                    end_case();
                end

        // FLL-only with a dead divider: every window reads no period, so BAND restarts and cal_fail follows
        begin_case("fll_dead_divider", "tt", 0.0);
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        force clk_div = 1'b0;
        bus_write(ADDR_MODE, 16'd1);
        band_entries = 0;
        wait_cal_fail(FLL_FAIL_LIMIT_US, taken, failed);
        $display("  figure %s: cal_fail after %.2f us, %0d passes through BAND, state %0d", case_name, taken,
                 band_entries, state);
        check(failed, $sformatf("cal_fail within %.0f us (%.2f us, %0d passes through BAND)", FLL_FAIL_LIMIT_US,
                                taken, band_entries));
        check(band_entries == 3, $sformatf("three passes through BAND before cal_fail (%0d)", band_entries));
        stayed = 1'b1;
        repeat (500) begin
            @(ring.reference_edge);
            stayed &= cal_fail && !inj_en && !lock;
        end
        check(stayed, "cal_fail holds with injection off and no lock");
        release clk_div;
        end_case();

        // FLL-only with the ring held 2% off N f_ref at every code, fast and slow
        for (int k = 0; k < 2; k++) begin
            begin_case((k == 0) ? "fll_ring_2pct_fast" : "fll_ring_2pct_slow", "tt", 0.0);
            held_ratio = (k == 0) ? 1.02 : 0.98;
            hold_ratio = 1'b1;
            @(negedge clk_ref);
            rst_n = 1'b1;
            repeat (4) @(negedge clk_ref);
            bus_write(ADDR_MODE, 16'd1);
            band_entries = 0;
            wait_cal_fail(FLL_FAIL_LIMIT_US, taken, failed);
            $display("  figure %s: cal_fail after %.2f us, %0d passes through BAND, last count %0d, state %0d",
                     case_name, taken, band_entries, dut.last_count, state);
            check(failed, $sformatf("cal_fail within %.0f us (%.2f us, %0d passes through BAND)", FLL_FAIL_LIMIT_US,
                                    taken, band_entries));
            check(band_entries == 3, $sformatf("three passes through BAND before cal_fail (%0d)", band_entries));
            repeat (8) @(ring.reference_edge);
            check(!inj_en && !lock, "injection off and no lock after cal_fail");
            hold_ratio = 1'b0;
            end_case();
        end

        // A ring 6 LSB fast through FINE's 128-cycle half-code window: the rotation sum must not wrap, and the
        // start must still lock.
        begin_case("start_6lsb_off", "tt", 0.0);
        half_window_seen = 0;
        shift_lsb = 6.0;
        shift_at_half = 1'b1;
        cold_start(28, locked, taken);
        shift_at_half = 1'b0;
        $display({"  figure %s: half-code window sum %0d (controller %0d), shift %.1f MHz, ",
                  "lock after %.2f us, state %0d"}, case_name, half_window_first, half_window_controller, shift_hz * 1.0e-6, taken, state);
        check(half_window_seen > 0, $sformatf("a half-code window ran with the ring shifted (%0d)", half_window_seen));
        check(half_window_seen > 0 && half_window_controller == half_window_first && half_window_first > 0,
              $sformatf("the window's rotation sum reads the ring's rotation (%0d against %0d)",
                        half_window_controller, half_window_first));
        check(locked, $sformatf("locks (%.2f us)", taken));
        hold_lock(256, held, mean_error);
        check(held, "holds lock in TRACK on N for four windows");
        end_case();

        // Two reference dropouts with 1 to 10 reference cycles between them, so that the second can stop the
        // reference while the first one's acknowledge is still on its way back. lor must be set by each, the
        // last flag must clear on an acknowledge given after it was set, and the loop must lock again.
        begin_case("lor_two_dropouts", "tt", 0.0);
        cold_start(24, locked, taken);
        check(locked, $sformatf("locks before the dropouts (%.2f us)", taken));
        for (int apart = 1; apart <= 10; apart++) begin
            if (!lock) begin
                wait_lock(SEARCH_LIMIT_US, taken, locked);
                check(locked, $sformatf("locks before the dropouts %0d cycles apart (%.2f us)", apart, taken));
            end
            dropout(200.0, set_first);
            repeat (apart) @(ring.reference_edge);
            dropout(200.0, set_second);
            edges = reference_edges;
            while (lor && reference_edges - edges < 100)
                wait_ns(1.0);
            edges = lor ? -1 : reference_edges - edges;
            wait_lock(SEARCH_LIMIT_US, taken, locked);
            $display({"  figure %s %0d cycles apart: lor cleared %0d edges after the second return, ",
                      "acknowledged afresh %b, lock after %.2f us"}, case_name, apart, edges, acknowledged_at_clear,
                     taken);
            check(set_first && set_second,
                  $sformatf("lor set, lock and injection off in both dropouts %0d cycles apart", apart));
            check(edges > 0 && acknowledged_at_clear,
                  $sformatf("lor clears on a fresh acknowledge, %0d cycles apart (%0d edges)", apart, edges));
            check(locked && taken <= LOCK_LIMIT_US, $sformatf("locks again, %0d cycles apart (%.2f us)", apart, taken));
        end
        end_case();

        // a long locked run for the dither's mean error
        begin_case("long_run_10000_cycles", "tt", 0.0);
        cold_start(24, locked, taken);
        check(locked, "locks");
        hold_lock(10000, held, mean_error);
        check(held, "lock holds for 10000 cycles");
        check(mean_error < 1.3e-12 && mean_error > -1.3e-12,
              $sformatf("mean error within 1.3 ps (%.3f ps)", mean_error * 1.0e12));
        end_case();

        // Unknown output bits seen in any case count as one failure of the whole run.
        if (unknown_outputs != 0) begin
            failures++;
            $display("  FAIL unknown output bits at clock edges: %0d", unknown_outputs);
        end
        $display("unknown_output_bits = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish(0);
    end
endmodule
