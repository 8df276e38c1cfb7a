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

    localparam logic [2:0] RESET  = 3'd0;
    localparam logic [2:0] BAND   = 3'd1;
    localparam logic [2:0] TRACK  = 3'd4;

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
    logic [3:0]  strap_band = 4'd0;
    logic [6:0]  strap_dac = 7'd0;
    logic [3:0]  band;
    logic [6:0]  dac;
    logic        inj_en;
    logic [2:0]  str;
    logic [3:0]  p;
    logic        lock;
    logic        lor;
    logic        cal_fail;
    logic        err;
    logic [2:0]  state;

    ilcm_ctrl dut (.*);

    // clocks
    logic ref_running = 1'b1;

    always begin
        #REF_HALF_PERIOD;
        clk_ref = ref_running ? !clk_ref : 1'b0;
    end

    initial begin
        #700;
        forever #DIV_HALF_PERIOD clk_div = !clk_div;
    end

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
    logic [41:0] all_outputs;

    assign all_outputs = {band, dac, inj_en, str, p, lock, lor, cal_fail, err, state, bus_rdata};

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

    // cases
    logic [15:0] data;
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
        check(band == 4'd8 && dac == 7'd64 && !inj_en && str == 3'b111 && p == 4'd8 && !lock && !lor && !err
              && state == RESET, "reset values");
        cycles(4);
        rst_n = 1'b1;
        cycles(8);
        check(outputs_known(), "outputs known after reset");
        check(state == BAND && !inj_en && band == 4'd8 && dac == 7'd64, "unstrapped start holds in BAND");

        // reset, straps on
        rst_n = 1'b0;
        strap_track = 1'b1;
        strap_band  = 4'd5;
        strap_dac   = 7'd100;
        #1;
        check(outputs_known(), "outputs known in strapped reset");
        cycles(2);
        rst_n = 1'b1;
        cycles(4);
        check(outputs_known(), "outputs known after strapped reset");
        check(state == TRACK && inj_en && band == 4'd5 && (dac == 7'd100 || dac == 7'd99),
              "strapped start enters TRACK with its codes");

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
        check(data[6] && data[2:0] == TRACK && data[15:12] == band, "status word shows err, state and band");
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
        #(2 * DIV_HALF_PERIOD * 10);
        check(lor && !inj_en && dac == code_before, "lost reference sets lor, stops injection, holds codes");
        ref_running = 1'b1;
        cycles(8);
        check(!lor && inj_en && state == TRACK, "reference return clears lor");
        bus_read(ADDR_STATUS, data);
        check(!data[4], "status lor clears");

        // unstrapped TRACK: a slip restarts BAND
        restart_with(4'd5, 7'd64);
        target_code   = 64.4;
        phase_error   = 0.0;
        ring_model_on = 1'b1;
        cycles(300);
        check(lock && state == TRACK, "locked before the unstrapped cases");
        strap_track = 1'b0;
        @(negedge clk_ref);
        rot = 1'b0;
        @(negedge clk_ref);
        rot = 1'b1;
        check(state == BAND && !inj_en && !lock, "unstrapped slip restarts BAND");

        // unstrapped TRACK: lost lock restarts BAND
        restart_with(4'd5, 7'd64);
        cycles(300);
        check(lock && state == TRACK, "locked again");
        strap_track = 1'b0;
        ring_model_on = 1'b0;
        bb = 1'b1;
        cycles(2 * 64);
        check(state == BAND && !lock, "unbalanced window restarts BAND");

        // unstrapped TRACK: reference return restarts BAND
        bb = 1'b0;
        restart_with(4'd5, 7'd64);
        strap_track = 1'b0;
        ref_running = 1'b0;
        #(2 * DIV_HALF_PERIOD * 10);
        ref_running = 1'b1;
        cycles(8);
        check(state == BAND && !lor, "reference return restarts BAND");
        ring_model_on = 1'b0;

        // summary
        check(unknown_samples == 0, $sformatf("no unknown output after reset (%0d samples)", unknown_samples));
        // $stop under vvp -N exits with code 1 and prints nothing more, so the summary stays the last line.
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end
endmodule
