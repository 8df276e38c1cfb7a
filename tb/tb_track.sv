// Directed testbench of ilcm_ctrl in TRACK
`timescale 1ps/1ps

module tb_track;
    localparam int REF_HALF_PERIOD = 2000;
    localparam int DIV_HALF_PERIOD = 2000;
    localparam int FRACTION_BITS = 8;
    localparam int MEAN_CYCLES = 4096;

    localparam logic [3:0] ADDR_N           = 4'h0;
    localparam logic [3:0] ADDR_MODE        = 4'h1;
    localparam logic [3:0] ADDR_STRENGTH    = 4'h2;
    localparam logic [3:0] ADDR_GAIN        = 4'h3;
    localparam logic [3:0] ADDR_PRESET      = 4'h4;
    localparam logic [3:0] ADDR_RESTART     = 4'h5;
    localparam logic [3:0] ADDR_STATUS      = 4'h6;
    localparam logic [3:0] ADDR_DAC         = 4'h7;
    localparam logic [3:0] ADDR_ACCUMULATOR = 4'h8;

    localparam logic [3:0] RESET  = 4'd0;
    localparam logic [3:0] BAND   = 4'd1;
    localparam logic [3:0] TRACK  = 4'd4;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n;
    logic        bb = 1'b0;
    logic        rot = 1'b1;
    logic        bus_we = 1'b0;
    logic [3:0]  bus_addr = ADDR_ACCUMULATOR;
    logic [15:0] bus_wdata = 16'd0;
    logic [15:0] bus_rdata;
    logic        strap_track = 1'b0;
    logic [1:0]  strap_range = 2'd0;
    logic [3:0]  strap_band = 4'd0;
    logic [6:0]  strap_dac = 7'd0;
    logic [7:0]  strap_fraction = 8'd0;
    logic [1:0]  range_code;
    logic [3:0]  band;
    logic [6:0]  dac;
    logic        inj_en;
    logic [2:0]  str;
    logic [3:0]  p;
    logic        lock;
    logic        lor;
    logic        cal_fail;
    logic        err;
    logic [3:0]  state;

    ilcm_ctrl dut (.*);

    // A second controller with ten fraction bits checks that the gain limits scale. It shares the bus but
    // is read on its own data port.
    logic [15:0] wide_rdata;

    ilcm_ctrl #(.FRACTION_BITS(10)) wide (
        .clk_ref, .rst_n, .clk_div, .bb, .rot,
        .bus_we, .bus_addr, .bus_wdata, .bus_rdata(wide_rdata),
        .strap_track, .strap_range, .strap_band, .strap_dac, .strap_fraction({strap_fraction, 2'b00}),
        .range_code(), .band(), .dac(), .inj_en(), .str(), .p(),
        .lock(), .lor(), .cal_fail(), .err(), .state()
    );

    // reference clock
    logic ref_running = 1'b1;
    int   ref_half_period = REF_HALF_PERIOD;

    always begin
        #ref_half_period;
        clk_ref = ref_running ? !clk_ref : 1'b0;
    end

    // divider clock
    // Its edges run from an absolute schedule, so a ratio such as 24/25 keeps its frequency despite the 1 ps grid.
    // A new schedule starts with a rising edge, and an optional dither moves each edge by up to +-div_dither ps.
    real div_half_period = DIV_HALF_PERIOD;
    real div_edge_time = 700.0;
    real div_wake_time;
    bit  div_rise_next = 1'b0;
    int  div_dither = 0;
    int  div_seed = 11;
    int  div_schedule = 0;
    int  div_schedule_seen;

    always begin
        div_schedule_seen = div_schedule;
        div_wake_time = div_edge_time;
        if (div_dither > 0)
            div_wake_time += real'($random(div_seed) % (div_dither + 1));
        #(div_wake_time - $realtime);
        if (div_schedule_seen == div_schedule) begin
            clk_div = div_rise_next ? 1'b1 : !clk_div;
            div_rise_next = 1'b0;
            div_edge_time += div_half_period;
        end
    end

    // The new schedule's first rising edge comes four reference cycles after a rising reference edge, plus phase.
    task automatic divider_clock(input real ratio, input real phase, input int dither);
        @(posedge clk_ref);
        div_half_period = real'(REF_HALF_PERIOD) / ratio;
        div_edge_time   = $realtime + 8.0 * REF_HALF_PERIOD + phase;
        div_dither      = dither;
        div_rise_next   = 1'b1;
        div_schedule++;
    endtask

    // checks
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("pass %s", name);
        end else begin
            failed++;
            $display("FAIL %s (t = %0t ps)", name, $time);
        end
    endtask

    // Icarus 13 reports a concatenation of nets as unknown inside $isunknown, so the outputs are gathered first.
    logic [44:0] all_outputs;

    assign all_outputs = {range_code, band, dac, inj_en, str, p, lock, lor, cal_fail, err, state, bus_rdata};

    function automatic bit outputs_known();
        return !$isunknown(all_outputs);
    endfunction

    // Every output is sampled at every falling reference edge once reset has been asserted.
    int unknown_samples = 0;
    bit watch_unknown = 1'b0;

    always @(negedge clk_ref) begin
        if (watch_unknown && !outputs_known())
            unknown_samples++;
    end

    // bus and clock helpers
    task automatic cycles(input int count);
        repeat (count) @(negedge clk_ref);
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

    task automatic bus_read(input logic [3:0] address, output logic [15:0] data);
        @(negedge clk_ref);
        bus_addr = address;
        #1;
        data = bus_rdata;
        bus_addr = ADDR_ACCUMULATOR;
    endtask

    task automatic restart_with(input logic [3:0] band_code, input logic [6:0] dac_code);
        strap_track = 1'b1;
        strap_band  = band_code;
        strap_dac   = dac_code;
        bus_write(ADDR_RESTART, 16'd1);
        cycles(3);
    endtask

    // The accumulator reads through the bus, which rests on ADDR_ACCUMULATOR between transfers.
    function automatic real accumulator_value();
        return real'(bus_rdata[14:0]) / real'(1 << FRACTION_BITS);
    endfunction

    // inj_en and lock may rise only from reference-clock flops
    realtime ref_rise_time = -1.0;
    int      foreign_rises = 0;

    always @(posedge clk_ref)
        ref_rise_time = $realtime;

    always @(posedge inj_en or posedge lock) begin
        if ($realtime != ref_rise_time)
            foreign_rises++;
    end

    // ring phase model
    // e[k+1] = (1 - beta) e[k] - d, with d = drift_per_lsb (dac - target); a fast ring (d > 0) drifts early.
    bit  ring_model_on = 1'b0;
    real phase_error = 0.0;
    real target_code = 64.0;
    real beta = 0.3;
    real drift_per_lsb = 2.4;

    always @(negedge clk_ref) begin
        if (ring_model_on) begin
            phase_error = (1.0 - beta) * phase_error - drift_per_lsb * (real'(dac) - target_code);
            bb = (phase_error > 0.0);
        end
    end

    // balanced decisions
    bit alternate_decisions = 1'b0;

    always @(negedge clk_ref) begin
        if (alternate_decisions)
            bb = !bb;
    end

    // divider periods counted by the controller at each window end
    bit record_periods = 1'b0;
    int periods_lowest;
    int periods_highest;
    int windows_seen;

    always @(negedge clk_ref) begin
        if (record_periods && dut.window_last && !dut.lor_ref && dut.current_state == TRACK) begin
            windows_seen++;
            if (int'(dut.edge_total) < periods_lowest)
                periods_lowest = dut.edge_total;
            if (int'(dut.edge_total) > periods_highest)
                periods_highest = dut.edge_total;
        end
    end

    task automatic start_recording();
        periods_lowest  = 1000;
        periods_highest = -1;
        windows_seen    = 0;
        record_periods  = 1'b1;
    endtask

    // A slip of one cycle with the given decision; the accumulator is read before and after it.
    task automatic slip_once(input bit late_side, output int value_before, output int value_after);
        @(negedge clk_ref);
        ring_model_on = 1'b0;
        bb  = late_side;
        rot = 1'b0;
        #1;
        value_before = bus_rdata[14:0];
        @(negedge clk_ref);
        #1;
        value_after = bus_rdata[14:0];
        rot = 1'b1;
        ring_model_on = 1'b1;
    endtask

    // Lock must stay as asked, with lor low, on every cycle of the span.
    task automatic watch_lock(input int count, input bit expected, output bit kept);
        kept = 1'b1;
        repeat (count) begin
            cycles(1);
            kept &= (lock == expected) && (state == TRACK) && !lor;
        end
    endtask

    // cases
    logic [15:0] data;
    real         phases [6] = '{0.0, 1.0, 700.0, 1999.0, 2000.0, 3999.0};
    int          held_edges;
    bit          held_first;
    int          accumulator_before;
    int          accumulator_after;
    string       side;
    int          late_decisions;
    int          code_before;
    int          code_lowest;
    int          code_highest;
    bit          held;
    real         dac_sum;
    real         accumulator_sum;
    real         dac_mean;
    real         accumulator_mean;
    real         fixed_value;

    initial begin
        // reset, straps off
        rst_n = 1'b0;
        #1;
        watch_unknown = 1'b1;
        check(outputs_known(), "outputs known in reset");
        check(range_code == 2'd2 && band == 4'd8 && dac == 7'd64 && !inj_en && str == 3'b111 && p == 4'd8 && !lock
              && !lor && !err && !cal_fail && state == RESET, "reset values");
        cycles(4);
        rst_n = 1'b1;
        cycles(8);
        check(outputs_known(), "outputs known after reset");
        check(state == BAND && !inj_en && band == 4'd8 && dac == 7'd64, "unstrapped start enters BAND");
        bus_read(ADDR_GAIN, data);
        check(data == 16'd2, $sformatf("reset gain is 2/256 (%0d)", data));

        // Read before any gain write, because the wide controller shares the bus.
        @(negedge clk_ref);
        bus_addr = ADDR_GAIN;
        #1;
        data = wide_rdata;
        bus_addr = ADDR_ACCUMULATOR;
        check(data == 16'd8, $sformatf("reset gain is 8/1024 at ten fraction bits (%0d)", data));

        // reset, straps on
        rst_n = 1'b0;
        strap_track = 1'b1;
        strap_range = 2'd1;
        strap_band  = 4'd5;
        strap_dac   = 7'd100;
        strap_fraction = 8'd77;
        #1;
        check(outputs_known(), "outputs known in strapped reset");
        cycles(2);
        rst_n = 1'b1;
        cycles(4);
        check(outputs_known(), "outputs known after strapped reset");
        check(state == TRACK && inj_en && range_code == 2'd1 && band == 4'd5 && (dac == 7'd100 || dac == 7'd99),
              "strapped start enters TRACK with its codes");
        check(accumulator_value() > 100.0 + (77.0 - 24.0) / 256 && accumulator_value() < 100.0 + (77.0 + 24.0) / 256,
              $sformatf("strapped start loads the fraction (%.4f)", accumulator_value()));
        strap_fraction = 8'd0;

        // The cases below run at 16/256, eight times the reset gain, to keep them short.
        bus_write(ADDR_GAIN, 16'd16);

        // fast ring: early, bb = 0, DAC down
        restart_with(4'd5, 7'd80);
        target_code   = 60.3;
        phase_error   = 0.0;
        ring_model_on = 1'b1;
        late_decisions = 0;
        code_before = dac;
        repeat (64) begin
            cycles(1);
            late_decisions += bb;
        end
        check(late_decisions == 0, "fast ring gives bb = 0");
        check(int'(dac) <= code_before - 3, $sformatf("fast ring moves DAC down (%0d to %0d)", code_before, dac));

        cycles(2000);
        check(lock, "fast ring case locks");
        dac_sum = 0.0;
        accumulator_sum = 0.0;
        repeat (MEAN_CYCLES) begin
            cycles(1);
            dac_sum += real'(dac);
            accumulator_sum += accumulator_value();
        end
        dac_mean = dac_sum / MEAN_CYCLES;
        accumulator_mean = accumulator_sum / MEAN_CYCLES;
        check(dac_mean > target_code - 0.1 && dac_mean < target_code + 0.1,
              $sformatf("fast ring settles on its code (mean DAC %.4f, target %.4f)", dac_mean, target_code));
        check(dac_mean - accumulator_mean < 1.0 / 64 && accumulator_mean - dac_mean < 1.0 / 64,
              $sformatf("locked DAC mean equals accumulator (%.5f, %.5f)", dac_mean, accumulator_mean));
        check(lock && state == TRACK, "lock held while settled");

        // slow ring: late, bb = 1, DAC up
        ring_model_on = 1'b0;
        restart_with(4'd5, 7'd40);
        phase_error   = 0.0;
        ring_model_on = 1'b1;
        late_decisions = 0;
        code_before = dac;
        repeat (64) begin
            cycles(1);
            late_decisions += bb;
        end
        check(late_decisions == 64, "slow ring gives bb = 1");
        check(int'(dac) >= code_before + 3, $sformatf("slow ring moves DAC up (%0d to %0d)", code_before, dac));
        cycles(2000);
        check(lock, "slow ring case locks");

        // slip drops lock, strapped run stays in TRACK
        @(negedge clk_ref);
        rot = 1'b0;
        @(negedge clk_ref);
        rot = 1'b1;
        check(!lock && state == TRACK, "slip drops lock and stays in TRACK");
        cycles(200);
        check(lock, "lock returns after slip");
        ring_model_on = 1'b0;

        // gain limit at ten fraction bits: floor(0.079 x 1024) = 80
        bus_write(ADDR_GAIN, 16'd81);
        @(negedge clk_ref);
        bus_addr = ADDR_GAIN;
        #1;
        data = wide_rdata;
        bus_addr = 4'h9;
        #1;
        check(data == 16'd80, $sformatf("gain 81 clipped to 80 at ten fraction bits (%0d)", data));
        code_before = wide_rdata;
        bus_addr = ADDR_ACCUMULATOR;
        #1;
        check({code_before[0], wide_rdata} == wide.accumulator && code_before[15:1] == 0,
              $sformatf("17-bit accumulator reads as two words (%0h %0h)", code_before, wide_rdata));
        bus_addr = ADDR_ACCUMULATOR;
        bus_write(ADDR_GAIN, 16'd16);

        // gain register clips at 20
        bus_write(ADDR_GAIN, 16'd20);
        bus_read(ADDR_GAIN, data);
        check(data == 16'd20, "gain 20 kept");
        bus_write(ADDR_GAIN, 16'd21);
        bus_read(ADDR_GAIN, data);
        check(data == 16'd20, "gain 21 clipped to 20");
        bus_write(ADDR_GAIN, 16'hffff);
        bus_read(ADDR_GAIN, data);
        check(data == 16'd20, "gain 65535 clipped to 20");
        bus_write(ADDR_GAIN, 16'd7);
        bus_read(ADDR_GAIN, data);
        check(data == 16'd7, "gain 7 kept");

        // accumulator steps by the clipped gain
        bus_write(ADDR_GAIN, 16'd100);
        restart_with(4'd5, 7'd64);
        bb = 1'b1;
        cycles(1);
        code_before = bus_rdata[14:0];
        cycles(1);
        check(int'(bus_rdata[14:0]) - code_before == 20, "bb = 1 adds exactly 20/256 LSB");
        bb = 1'b0;
        cycles(1);
        code_before = bus_rdata[14:0];
        cycles(1);
        check(code_before - int'(bus_rdata[14:0]) == 20, "bb = 0 takes exactly 20/256 LSB");

        // sigma-delta mean at a fixed fraction
        bus_write(ADDR_GAIN, 16'd13);
        restart_with(4'd5, 7'd64);
        bb = 1'b1;
        cycles(7);
        bus_write(ADDR_GAIN, 16'd0);
        #1;
        fixed_value = accumulator_value();
        dac_sum = 0.0;
        repeat (MEAN_CYCLES) begin
            cycles(1);
            dac_sum += real'(dac);
        end
        dac_mean = dac_sum / MEAN_CYCLES;
        check(fixed_value > 64.0 && fixed_value < 65.0, $sformatf("fraction reached (%.5f)", fixed_value));
        check(dac_mean - fixed_value < 1.0 / 64 && fixed_value - dac_mean < 1.0 / 64,
              $sformatf("held DAC mean equals accumulator (%.5f, %.5f)", dac_mean, fixed_value));

        // sigma-delta mean with alternating decisions
        bus_write(ADDR_GAIN, 16'd20);
        dac_sum = 0.0;
        accumulator_sum = 0.0;
        repeat (MEAN_CYCLES) begin
            cycles(1);
            bb = !bb;
            dac_sum += real'(dac);
            accumulator_sum += accumulator_value();
        end
        dac_mean = dac_sum / MEAN_CYCLES;
        accumulator_mean = accumulator_sum / MEAN_CYCLES;
        check(dac_mean - accumulator_mean < 1.0 / 64 && accumulator_mean - dac_mean < 1.0 / 64,
              $sformatf("toggling DAC mean equals accumulator (%.5f, %.5f)", dac_mean, accumulator_mean));

        // saturation at the top
        restart_with(4'd5, 7'd120);
        bb = 1'b1;
        code_lowest = 127;
        repeat (200) begin
            cycles(1);
            if (dac < code_lowest)
                code_lowest = dac;
        end
        held = 1'b1;
        repeat (100) begin
            cycles(1);
            held &= (dac == 7'd127) && (bus_rdata[14:0] == 15'h7f00);
        end
        check(held && code_lowest >= 120, "DAC saturates at 127 with no wrap");

        // saturation at the bottom
        restart_with(4'd5, 7'd6);
        bb = 1'b0;
        code_highest = 0;
        repeat (200) begin
            cycles(1);
            if (dac > code_highest)
                code_highest = dac;
        end
        held = 1'b1;
        repeat (100) begin
            cycles(1);
            held &= (dac == 7'd0) && (bus_rdata[14:0] == 15'h0000);
        end
        check(held && code_highest <= 6, "DAC saturates at 0 with no wrap");

        // N register
        bus_write(ADDR_N, 16'd25);
        check(state == RESET, "write of N restarts");
        cycles(2);
        check(p == 4'd9 && !err && state == TRACK, "N = 25 gives p = 9");
        bus_write(ADDR_N, 16'd29);
        cycles(1);
        check(p == 4'd9 && err && state == TRACK, "N = 29 refused with err");
        bus_write(ADDR_N, 16'd19);
        cycles(1);
        check(p == 4'd9 && err, "N = 19 refused with err");
        bus_read(ADDR_STATUS, data);
        check(data[7] && data[3:0] == TRACK && data[15:12] == band && data[9:8] == range_code,
              "status word shows err, state, range and band");
        bus_read(ADDR_DAC, data);
        check(data == {9'd0, dac}, "DAC register shows the DAC code");
        bus_write(ADDR_RESTART, 16'd1);
        cycles(2);
        check(!err && state == TRACK, "restart clears err");

        // strength and mode restart
        bus_write(ADDR_STRENGTH, 16'd3);
        check(state == RESET, "write of strength restarts");
        cycles(2);
        check(str == 3'b011, "strength reaches str");
        bus_write(ADDR_MODE, 16'd1);
        check(state == RESET, "write of mode restarts");
        bus_write(ADDR_MODE, 16'd0);
        bus_write(ADDR_STRENGTH, 16'd7);

        // preset override
        bus_write(ADDR_PRESET, 16'h8000 | (16'd17 << 4) | 16'd3);
        cycles(1);
        check(band == 4'd3 && dac == 7'd17, "override forces the preset codes");
        bb = 1'b1;
        bus_write(ADDR_PRESET, (16'd17 << 4) | 16'd3);
        cycles(64);
        check(band == 4'd3 && dac > 7'd17 && dac < 7'd24, "tracking resumes from the preset");

        // loss of reference
        bb = 1'b0;
        cycles(1);
        code_before = dac;
        ref_running = 1'b0;
        #(2 * DIV_HALF_PERIOD * 16);
        check(lor && !inj_en && dac == code_before, "lost reference sets lor, stops injection, holds codes");
        ref_running = 1'b1;
        cycles(12);
        check(!lor && inj_en && state == TRACK, "reference return clears lor");
        bus_read(ADDR_STATUS, data);
        check(!data[5], "status lor clears");

        // unstrapped TRACK: a slip either way drops lock, moves the accumulator one LSB toward it and stays
        restart_with(4'd5, 7'd64);
        target_code   = 64.4;
        phase_error   = 0.0;
        ring_model_on = 1'b1;
        cycles(300);
        check(lock && state == TRACK, "locked before the unstrapped cases");
        strap_track = 1'b0;
        for (int late = 0; late < 2; late++) begin
            side = late ? "late" : "early";
            slip_once(1'(late), accumulator_before, accumulator_after);
            check(state == TRACK && !lock && !inj_en
                  && accumulator_after - accumulator_before == (late ? 1 : -1) * (256 + int'(dut.gain)),
                  $sformatf("%s slip stays in TRACK, drops lock and injection, moves the accumulator %+.3f LSB",
                            side, (accumulator_after - accumulator_before) / 256.0));
            cycles(300);
            check(lock && inj_en && state == TRACK, $sformatf("lock returns after the %s slip", side));
        end

        // unstrapped TRACK: three slips spread over more than 256 cycles stay, a third within 256 restarts BAND
        slip_once(1'b0, accumulator_before, accumulator_after);
        cycles(129);
        slip_once(1'b1, accumulator_before, accumulator_after);
        cycles(129);
        slip_once(1'b0, accumulator_before, accumulator_after);
        check(state == TRACK, "three slips 131 cycles apart stay in TRACK");
        cycles(40);
        slip_once(1'b1, accumulator_before, accumulator_after);
        check(state == BAND && !inj_en && !lock && dut.track_restarts == 2'd1,
              "a third slip within 256 cycles restarts BAND, counted as a restart");

        // unstrapped TRACK: rot held low waits out the bounded relock wait with injection off, and then counts a
        // slip for every window with injection on and rot low throughout
        restart_with(4'd5, 7'd64);
        cycles(300);
        strap_track = 1'b0;
        ring_model_on = 1'b0;
        @(negedge clk_ref);
        rot = 1'b0;
        held = 1'b1;
        repeat ((dut.RELOCK_NUDGES + 1) * dut.RELOCK_WINDOW) begin
            cycles(1);
            held &= (state == TRACK) && !inj_en;
        end
        cycles(2);
        check(held && state == TRACK && inj_en,
              $sformatf("rot held low keeps injection off for the %0d-cycle relock wait",
                        (dut.RELOCK_NUDGES + 1) * dut.RELOCK_WINDOW));
        held = 1'b1;
        repeat (3 * 64 - 4) begin
            cycles(1);
            held &= (state == TRACK);
        end
        cycles(64 + 8);
        check(held && state == BAND, "rot held low then restarts BAND within four windows");
        rot = 1'b1;
        ring_model_on = 1'b1;

        // unstrapped TRACK: a 2-LSB frequency step at the reset gain stays in TRACK
        bus_write(ADDR_GAIN, 16'd2);
        restart_with(4'd5, 7'd64);
        cycles(300);
        check(lock && state == TRACK, "locked before the 2-LSB step");
        strap_track = 1'b0;
        target_code = 66.4;
        held = 1'b1;
        repeat (20 * 64) begin
            cycles(1);
            held &= (state == TRACK);
        end
        check(held && lock, "2-LSB step stays in TRACK and is locked after 20 windows");

        // unstrapped TRACK: lock clears at once on a lost reference and waits for a window after its return
        restart_with(4'd5, 7'd64);
        target_code = 64.4;
        cycles(300);
        check(lock, "locked before the reference stops");
        ref_running = 1'b0;
        #(2 * DIV_HALF_PERIOD * 16);
        check(lor && !lock && !inj_en, "lost reference clears lock and injection");
        strap_track = 1'b0;
        ref_running = 1'b1;
        held = 1'b1;
        repeat (64) begin
            cycles(1);
            held &= !lock;
        end
        check(held && state == BAND, "no lock after the reference returns, BAND restarted");
        ring_model_on = 1'b0;

        // unstrapped TRACK: DAC pinned at the top rail for a whole window restarts BAND
        bus_write(ADDR_GAIN, 16'd20);
        restart_with(4'd5, 7'd64);
        strap_track = 1'b0;
        bb = 1'b1;
        held = 1'b1;
        repeat (13 * 64) begin
            cycles(1);
            if (dac != 7'd127)
                held &= (state == TRACK);
        end
        cycles(64);
        check(held && state == BAND && dut.failures == 2'd0, "pinned DAC restarts BAND, not counted as a failure");

        // unstrapped TRACK: windows that never balance make a failed attempt after 16 windows
        bus_write(ADDR_GAIN, 16'd1);
        restart_with(4'd5, 7'd64);
        strap_track = 1'b0;
        bb = 1'b1;
        cycles(15 * 64 - 4);
        check(state == TRACK && !lock, "15 unbalanced windows stay in TRACK");
        cycles(2 * 64);
        check(state == BAND && dut.failures == 2'd1 && !cal_fail, "16 unbalanced windows are a failed attempt");
        bb = 1'b0;

        // unstrapped TRACK: a window off N restarts BAND
        bus_write(ADDR_GAIN, 16'd4);
        alternate_decisions = 1'b1;
        divider_clock(24.0 / 25.0, 700.0, 0);
        restart_with(4'd5, 7'd64);
        strap_track = 1'b0;
        cycles(63);
        check(state == BAND && dut.failures == 2'd0, "a window off N restarts BAND at its end");
        alternate_decisions = 1'b0;
        divider_clock(1.0, 700.0, 0);

        // unstrapped TRACK: reference return restarts BAND
        bb = 1'b0;
        restart_with(4'd5, 7'd64);
        strap_track = 1'b0;
        ref_running = 1'b0;
        #(2 * DIV_HALF_PERIOD * 16);
        ref_running = 1'b1;
        cycles(12);
        check(state == BAND && !lor, "reference return restarts BAND");
        ring_model_on = 1'b0;

        // divider on N at several phases, decisions balanced
        bus_write(ADDR_GAIN, 16'd4);
        rot = 1'b1;
        alternate_decisions = 1'b1;
        foreach (phases[i]) begin
            divider_clock(1.0, phases[i], 0);
            restart_with(4'd5, 7'd64);
            cycles(64);
            start_recording();
            cycles(64);
            watch_lock(2 * 64, 1'b1, held);
            record_periods = 1'b0;
            check(held && periods_lowest == 64 && periods_highest == 64,
                  $sformatf("divider at f_ref, phase %.0f ps: lock asserts (periods %0d..%0d in %0d windows)",
                            phases[i], periods_lowest, periods_highest, windows_seen));
        end

        // divider edges dithered across the reference edge
        // Either end of a window can read one period more or less, which is why lock accepts 63 to 65.
        divider_clock(1.0, 0.0, 2);
        restart_with(4'd5, 7'd64);
        cycles(64);
        start_recording();
        cycles(64);
        watch_lock(8 * 64, 1'b1, held);
        record_periods = 1'b0;
        check(held && periods_lowest >= 63 && periods_highest <= 65 && (periods_lowest != 64 || periods_highest != 64),
              $sformatf("divider dithered by 2 ps on the reference edge: lock holds (periods %0d..%0d in %0d windows)",
                        periods_lowest, periods_highest, windows_seen));

        // divider on the harmonic below (24/25 of f_ref)
        divider_clock(24.0 / 25.0, 700.0, 0);
        restart_with(4'd5, 7'd64);
        watch_lock(64, 1'b0, held_first);
        start_recording();
        watch_lock(5 * 64, 1'b0, held);
        record_periods = 1'b0;
        check(held_first && held && periods_lowest >= 61 && periods_highest <= 62,
              $sformatf("divider at 24/25 of f_ref: no lock over 6 windows (periods %0d..%0d in %0d windows)",
                        periods_lowest, periods_highest, windows_seen));

        // divider on the harmonic above (26/25 of f_ref)
        divider_clock(26.0 / 25.0, 700.0, 0);
        restart_with(4'd5, 7'd64);
        watch_lock(64, 1'b0, held_first);
        start_recording();
        watch_lock(5 * 64, 1'b0, held);
        record_periods = 1'b0;
        check(held_first && held && periods_lowest >= 66 && periods_highest <= 67,
              $sformatf("divider at 26/25 of f_ref: no lock over 6 windows (periods %0d..%0d in %0d windows)",
                        periods_lowest, periods_highest, windows_seen));

        // a locked ring that moves to the harmonic below loses lock
        divider_clock(1.0, 700.0, 0);
        restart_with(4'd5, 7'd64);
        cycles(3 * 64);
        check(lock, "locked on N before the harmonic step");
        divider_clock(24.0 / 25.0, 700.0, 0);
        cycles(3 * 64);
        check(!lock && state == TRACK, "step to 24/25 of f_ref drops lock");
        divider_clock(1.0, 700.0, 0);
        alternate_decisions = 1'b0;

        // accumulator holds while injection is off
        // A reference twenty divider periods long lets lor rise before each reference edge, so every decision
        // arrives with injection off.
        restart_with(4'd5, 7'd64);
        bb = 1'b1;
        cycles(16);
        ref_half_period = 20 * DIV_HALF_PERIOD;
        cycles(4);
        accumulator_before = bus_rdata[14:0];
        code_before = dac;
        held = 1'b1;
        held_edges = 0;
        repeat (16) begin
            @(posedge clk_ref);
            held_edges += !inj_en;
            @(negedge clk_ref);
            held &= (int'(bus_rdata[14:0]) == accumulator_before) && (dac == code_before);
        end
        check(held && held_edges == 16 && state == TRACK,
              $sformatf("accumulator holds while inj_en is low (%0d of 16 edges without injection)", held_edges));
        ref_half_period = REF_HALF_PERIOD;
        cycles(12);
        accumulator_before = bus_rdata[14:0];
        cycles(4);
        check(inj_en && !lor && int'(bus_rdata[14:0]) > accumulator_before,
              "tracking resumes with the reference");
        bb = 1'b0;

        // summary
        check(foreign_rises == 0, $sformatf("inj_en and lock rise only on reference edges (%0d other rises)",
                                            foreign_rises));
        check(unknown_samples == 0, $sformatf("no unknown output after reset (%0d samples)", unknown_samples));
        // $stop under vvp -N exits with code 1 and prints nothing more, so the summary stays the last line.
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end
endmodule
