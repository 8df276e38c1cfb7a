// Cold starts of ilcm_ctrl around the loop model over a range of ring speeds
`timescale 1ps/1fs

module tb_scale;
    localparam real REF_HZ = 250.0e6;
    localparam real LOCK_LIMIT_US = 10.0;
    localparam real SEARCH_LIMIT_US = 20.0;

    logic        clk_ref, clk_div, bb, rot;
    logic        rst_n;
    logic        bus_we = 1'b0;
    logic [3:0]  bus_addr = 4'h8;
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

    // FINE's result against the target, in LSB, where INJECT first turns injection on
    real fine_lsb;
    bit  fine_seen;

    always @(posedge inj_en) begin
        #1;
        if (!fine_seen && state == 4'd3) begin
            fine_seen = 1'b1;
            fine_lsb = (ring.frequency_scale * ring.frequency_at(range_code, band, dac) - 24.0 * REF_HZ)
                       / (ring.frequency_scale * (ring.frequency_at(range_code, band, (dac == 7'd127) ? 127 : dac + 1)
                                                  - ring.frequency_at(range_code, band, (dac == 7'd127) ? 126 : dac)));
        end
    end

    string path;
    int    starts, failures, slow_starts;
    real   low, high, scale, started, taken, longest;

    initial begin
        rst_n = 1'b0;
        if (!$value$plusargs("model_parameters=%s", path)) $fatal(1, "no +model_parameters");
        if (!$value$plusargs("starts=%d", starts)) starts = 81;
        if (!$value$plusargs("low=%f", low)) low = 0.8;
        if (!$value$plusargs("high=%f", high)) high = 1.2;
        failures = 0;
        slow_starts = 0;
        longest = 0.0;
        #1000;

        // ring scaled from low to high of its fit, the starting phase stepped by an eighth of a period
        for (int k = 0; k < starts; k++) begin
            rst_n = 1'b0;
            ring.load(path);
            scale = low + (high - low) * k / (starts - 1);
            ring.frequency_scale = scale;
            #20000;
            ring.restart_divider();
            @(ring.reference_edge);
            #3;
            ring.align_next_edge((real'(k % 8) / 8.0 - 0.5) / (24.0 * REF_HZ));
            fine_seen = 1'b0;
            fine_lsb = 0.0;
            @(negedge clk_ref);
            rst_n = 1'b1;
            started = $realtime;
            while (!lock && !cal_fail && ($realtime - started) < SEARCH_LIMIT_US * 1.0e6)
                #1000;
            taken = ($realtime - started) * 1.0e-6;

            if (!lock || taken > LOCK_LIMIT_US) begin
                failures++;
                $display("  FAIL scale %.4f: %s after %.2f us", scale,
                         lock ? "lock" : cal_fail ? "cal_fail" : "no lock", taken);
            end
            if (lock && taken > longest)
                longest = taken;
            $display("scale %.4f: %s %.2f us, range %0d band %0d dac %0d, FINE %+.2f LSB, retries %0d, band step %0d",
                     scale, lock ? "lock" : "miss", taken, range_code, band, dac, fine_lsb, dut.inject_retries,
                     dut.end_retried);
        end
        $display("longest_lock_us = %.2f", longest);
        $display("failures = %0d", failures);
        $display("starts = %0d", starts);
        $finish(0);
    end
endmodule
