// Start-up testbench of ilcm_ctrl with a behavioural ring
`timescale 1ps/1ps

module tb_start;
    localparam int  REF_HALF_PERIOD = 2000;
    localparam real F_REF = 250.0e6;
    localparam int  LIMIT_CYCLES = 2500;

    localparam logic [3:0] ADDR_N       = 4'h0;
    localparam logic [3:0] ADDR_MODE    = 4'h1;
    localparam logic [3:0] ADDR_GAIN    = 4'h3;
    localparam logic [3:0] ADDR_RESTART = 4'h5;
    localparam logic [3:0] ADDR_STATUS  = 4'h6;

    localparam logic [3:0] RESET  = 4'd0;
    localparam logic [3:0] BAND   = 4'd1;
    localparam logic [3:0] FINE   = 4'd2;
    localparam logic [3:0] INJECT = 4'd3;
    localparam logic [3:0] TRACK  = 4'd4;
    localparam logic [3:0] FLL    = 4'd5;
    localparam logic [3:0] FAIL   = 4'd6;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n = 1'b0;
    logic        bb = 1'b0;
    logic        rot = 1'b1;
    logic        bus_we = 1'b0;
    logic [3:0]  bus_addr = ADDR_STATUS;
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

    // reference clock
    bit ref_running = 1'b1;

    always begin
        #REF_HALF_PERIOD;
        clk_ref = ref_running ? !clk_ref : 1'b0;
    end

    // divider clock, retimed every reference cycle from the ring model
    real div_half_period = REF_HALF_PERIOD;
    real div_edge_time = 700.0;

    always begin
        #(div_edge_time - $realtime);
        clk_div = !clk_div;
        div_edge_time += div_half_period;
    end

    // ring model
    // f = base x range scale x band scale x (1 + lsb x (dac - 64)). Band steps grow from 5% at band 0 (the top)
    // to 9% at band 15, as in the regraded bank, and a ring within lock_range of N f_ref locks with injection on.
    real range_scale [4] = '{0.5, 0.75, 1.0, 1.25};
    real band_scale [16];
    real ring_base = 6.0e9;
    real lsb = 0.00085;
    real lock_range = 0.004;
    real beta = 0.3;
    real ring_phase = 0.0;
    real phase_error = 0.0;
    real frequency_error;
    bit  was_locked = 1'b0;
    int  upper_captures = 0;
    int  divide_ratio = 24;

    initial begin
        band_scale[0] = 1.0;
        for (int index = 1; index < 16; index++)
            band_scale[index] = band_scale[index - 1] / (1.05 + 0.04 * real'(index - 1) / 14.0);
    end

    // A dead DAC holds the code it had when injection came on, so the ring stays inside the lock range.
    bit         dac_dead = 1'b0;
    logic [6:0] dac_held = 7'd64;

    always @(posedge inj_en)
        dac_held = dac;

    function automatic real ring_frequency();
        logic [6:0] code;
        code = (dac_dead && inj_en) ? dac_held : dac;
        return ring_base * range_scale[range_code] * band_scale[band] * (1.0 + lsb * (real'(code) - 64.0));
    endfunction

    // Ring base for a given scale of N f_ref at range 2, band 8 and DAC 64.
    task automatic set_ring(input real scale, input real dac_lsb);
        ring_base = scale * real'(divide_ratio) * F_REF / band_scale[8];
        lsb = dac_lsb;
    endtask

    always @(negedge clk_ref) begin
        frequency_error = ring_frequency() / (real'(divide_ratio) * F_REF) - 1.0;
        if (inj_en && frequency_error < lock_range && frequency_error > -lock_range) begin
            if (!was_locked)
                phase_error = 0.0;
            was_locked = 1'b1;
            phase_error = (1.0 - beta) * phase_error - 2.0 * REF_HALF_PERIOD * frequency_error;
            bb = (phase_error > 0.0);
            rot = 1'b1;
            div_half_period = REF_HALF_PERIOD;
        end else begin
            // free run: (bb, rot) steps through 00, 10, 11, 01 as the phase at the sample advances
            was_locked = 1'b0;
            ring_phase += real'(divide_ratio) * frequency_error;
            ring_phase -= $floor(ring_phase);
            case (int'($floor(4.0 * ring_phase)))
                0:       {bb, rot} = 2'b00;
                1:       {bb, rot} = 2'b10;
                2:       {bb, rot} = 2'b11;
                default: {bb, rot} = 2'b01;
            endcase
            div_half_period = REF_HALF_PERIOD / (1.0 + frequency_error);
        end

        // An upper-crossing capture is placed on the last cycle of the check window, the costliest place.
        if (upper_captures > 0 && state == INJECT && dut.step == 3'd1 && dut.window_count == 8'd63) begin
            rot = 1'b0;
            upper_captures--;
        end
    end

    // Every retry turns injection off and must leave it off for its settling wait of SETTLE_TAU cycles.
    int reference_cycles = 0;
    int retry_started = 0;
    int retries_seen = 0;
    int retry_shortest = 1000000;

    always @(posedge clk_ref)
        reference_cycles++;

    always @(negedge inj_en)
        if (state == INJECT)
            retry_started = reference_cycles;

    always @(posedge inj_en)
        if (state == INJECT && retry_started > 0) begin
            retries_seen++;
            if (reference_cycles - retry_started < retry_shortest)
                retry_shortest = reference_cycles - retry_started;
            retry_started = 0;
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

    // The bus rests on STATUS, and its lock bit is compared with the pin on every edge of both clocks.
    int status_samples = 0;
    int status_differences = 0;

    task automatic compare_status();
        #1;
        if (bus_addr == ADDR_STATUS && !bus_we && rst_n) begin
            status_samples++;
            if (bus_rdata[4] !== lock)
                status_differences++;
        end
    endtask

    always @(posedge clk_ref or negedge clk_ref) compare_status();
    always @(posedge clk_div or negedge clk_div) compare_status();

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
        bus_addr = ADDR_STATUS;
    endtask

    // Reset, then count reference cycles from the release to lock, cal_fail or the limit. Any other gain is
    // written once the reset synchroniser has let go, during the range count.
    localparam int RESET_GAIN = 2;
    int gain = RESET_GAIN;

    task automatic start(input int limit, output int taken);
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        taken = 0;
        if (gain != RESET_GAIN) begin
            cycles(3);
            bus_write(ADDR_GAIN, 16'(gain));
            taken = 5;
        end
        while (!lock && !cal_fail && taken < limit) begin
            @(posedge clk_ref);
            taken++;
        end
    endtask

    task automatic wait_for_state(input logic [3:0] wanted, input int limit, output bit reached);
        int waited = 0;
        while (state != wanted && waited < limit) begin
            cycles(1);
            waited++;
        end
        reached = (state == wanted);
    endtask

    // Sixteen silent divider periods, then twelve reference cycles for the handshake.
    task automatic drop_reference();
        ref_running = 1'b0;
        #(2 * REF_HALF_PERIOD * 16);
        ref_running = 1'b1;
        cycles(12);
    endtask

    // cases
    int  taken;
    int  longest;
    int  longest_scale;
    int  end_steps;
    bit  reached;
    bit  held;
    bit  sweep;
    logic [3:0] wanted;

    initial begin
        sweep = $test$plusargs("sweep");

        // a target at a DAC end, three upper-crossing retries
        // At 1.048 the search ends at the DAC's top in band 8 from this first start, so the band step is taken.
        set_ring(1.048, 0.00085);
        upper_captures = 3;
        start(4 * LIMIT_CYCLES, taken);
        check(lock && dut.end_retried && taken <= LIMIT_CYCLES,
              $sformatf("DAC end and three retries lock within 10 us (%0d cycles, %.2f us, band step %0d)", taken,
                        real'(taken) * 4.0e-3, dut.end_retried));

        // Reset to lock over ring scales from 0.75 to 1.15 of N f_ref, each with three upper-crossing captures
        // at the end of the check window. Run with +sweep for the whole set, otherwise a few points.
        longest = 0;
        longest_scale = 0;
        end_steps = 0;
        for (int scale = 750; scale <= 1150; scale += (sweep ? 2 : 25)) begin
            set_ring(real'(scale) / 1000.0, 0.00085);
            upper_captures = 3;
            start(4 * LIMIT_CYCLES, taken);
            end_steps += dut.end_retried;
            if (sweep)
                $display("scale %0d: lock after %0d cycles, band %0d, dac %0d, end step %0d", scale, taken, band,
                         dac, dut.end_retried);
            if (!lock)
                taken = 4 * LIMIT_CYCLES;
            if (taken > longest) begin
                longest = taken;
                longest_scale = scale;
            end
        end
        check(longest <= LIMIT_CYCLES,
              $sformatf("reset to lock with three upper-crossing retries within 10 us (longest %0d cycles, %.2f us, at scale %0d, %0d of the runs took a band step)",
                        longest, real'(longest) * 4.0e-3, longest_scale, end_steps));

        // nominal start
        set_ring(1.0, 0.00085);
        upper_captures = 0;
        start(4 * LIMIT_CYCLES, taken);
        check(lock && !cal_fail && state == TRACK,
              $sformatf("nominal start locks (%0d cycles, %.2f us)", taken, real'(taken) * 4.0e-3));

        // dead DAC at gain 20/256: TRACK runs to a rail and restarts
        gain = 20;
        set_ring(1.0, 0.00085);
        dac_dead = 1'b1;
        start(40 * LIMIT_CYCLES, taken);
        check(cal_fail && !lock && !inj_en && state == FAIL,
              $sformatf("dead DAC at a rail sets cal_fail (%0d cycles)", taken));

        // the reference's return leaves FAIL and cal_fail alone
        drop_reference();
        cycles(200);
        check(cal_fail && state == FAIL && !inj_en, "reference return from FAIL keeps cal_fail and FAIL");
        bus_write(ADDR_RESTART, 16'd1);
        cycles(2);
        check(!cal_fail && state == BAND, "restart clears cal_fail");

        // dead DAC at the reset gain: sixteen unbalanced windows twice
        gain = RESET_GAIN;
        start(40 * LIMIT_CYCLES, taken);
        check(cal_fail && !lock && !inj_en && state == FAIL && dut.failures == 2'd1,
              $sformatf("dead DAC at the reset gain sets cal_fail after two failed attempts (%0d cycles)", taken));
        bus_write(ADDR_N, 16'd24);
        cycles(2);
        check(!cal_fail && state == BAND, "write of N clears cal_fail");
        dac_dead = 1'b0;

        // four upper-crossing captures in each of two attempts
        set_ring(1.0, 0.00085);
        upper_captures = 8;
        start(4 * LIMIT_CYCLES, taken);
        check(cal_fail && !lock && !inj_en && state == FAIL && upper_captures == 0,
              $sformatf("a fourth upper-crossing capture twice sets cal_fail (%0d cycles)", taken));
        upper_captures = 0;

        // reference return in each calibration state
        set_ring(1.0, 0.00085);
        for (int index = 0; index < 3; index++) begin
            wanted = (index == 0) ? BAND : (index == 1) ? FINE : INJECT;
            rst_n = 1'b0;
            cycles(4);
            rst_n = 1'b1;
            cycles(60);
            wait_for_state(wanted, 4 * LIMIT_CYCLES, reached);
            cycles(20);
            reached &= (state == wanted);
            drop_reference();
            held = (state == BAND) && range_code == 2'd2 && band == 4'd8 && dac == 7'd64 && !inj_en && !lor;
            taken = 0;
            while (!lock && taken < LIMIT_CYCLES) begin
                cycles(1);
                taken++;
            end
            check(reached && held && lock,
                  $sformatf("reference return from state %0d restarts BAND and locks (%0d cycles)", wanted, taken));
        end

        // reference lost while locked
        drop_reference();
        held = (state == BAND) && !lock && !inj_en && !lor;
        wait_for_state(TRACK, 4 * LIMIT_CYCLES, reached);
        cycles(200);
        check(held && lock, "reference return from TRACK restarts BAND and locks again");

        bus_write(ADDR_MODE, 16'd1);
        wait_for_state(FLL, 4 * LIMIT_CYCLES, reached);
        cycles(300);
        reached &= (state == FLL);
        drop_reference();
        held = (state == BAND) && range_code == 2'd2 && band == 4'd8 && dac == 7'd64 && !inj_en;
        wait_for_state(FLL, 4 * LIMIT_CYCLES, reached);
        check(reached && held && !lock, "reference return from FLL restarts BAND and reaches FLL again");
        bus_write(ADDR_MODE, 16'd0);

        // summary
        check(retries_seen > 0 && retry_shortest > dut.SETTLE_TAU,
              $sformatf("every retry waits out its %0d-cycle settling wait before injection (%0d retries, shortest %0d cycles)",
                        dut.SETTLE_TAU, retries_seen, retry_shortest));
        check(status_differences == 0,
              $sformatf("status lock bit equals the lock pin (%0d of %0d samples differ)", status_differences,
                        status_samples));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end
endmodule
