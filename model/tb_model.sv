// Figure runs of the model around ilcm_ctrl: reset to lock, a free-running frequency step, a reference phase step
`timescale 1ps/1fs

module tb_model;
    localparam logic [3:0] ADDR_N           = 4'h0;
    localparam logic [3:0] ADDR_GAIN        = 4'h3;
    localparam logic [3:0] ADDR_ACCUMULATOR = 4'h8;
    localparam int FRACTION_BITS = 8;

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

    string figure, record_path;
    int    record = 0;
    int    n = 24;
    int    cycles_limit;
    int    settle_cycles;
    int    step_cycles;
    int    step_at;
    int    value;
    real   step_lsb = 2.0;
    int    gain = 0;
    real   step_s = 20.0e-12;
    real   start_error_s = 30.0e-12;
    real   released;
    longint start_cycle;

    task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        bus_addr  = address;
        bus_wdata = data;
        bus_we    = 1'b1;
        @(negedge clk_ref);
        bus_we   = 1'b0;
        bus_addr = ADDR_ACCUMULATOR;
    endtask

    function automatic real accumulator_value();
        return real'(bus_rdata[14:0]) / real'(1 << FRACTION_BITS);
    endfunction

    // one line a reference cycle: cycle, time, error, DAC, accumulator, lock, state
    always @(ring.reference_edge) begin
        if (record != 0)
            $fwrite(record, "%0d %.6e %.6e %0d %.6f %0d %0d %0d\n", ring.cycle - start_cycle, ring.t_phase,
                    ring.error_s, dac, accumulator_value(), lock, state, inj_en);
    end

    initial begin
        rst_n = 1'b0;
        if (!$value$plusargs("figure=%s", figure)) $fatal(1, "no +figure");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record");
        void'($value$plusargs("n=%d", n));
        void'($value$plusargs("gain=%d", gain));
        if ($value$plusargs("strap_range=%d", value)) strap_range = 2'(value);
        if ($value$plusargs("strap_band=%d", value)) strap_band = 4'(value);
        if ($value$plusargs("strap_dac=%d", value)) strap_dac = 7'(value);
        if ($value$plusargs("strap_fraction=%d", value)) strap_fraction = 8'(value);
        void'($value$plusargs("step_lsb=%f", step_lsb));
        void'($value$plusargs("step_s=%f", step_s));
        void'($value$plusargs("start_error_s=%f", start_error_s));
        if (!$value$plusargs("cycles=%d", cycles_limit)) cycles_limit = 5000;
        if (!$value$plusargs("settle_cycles=%d", settle_cycles)) settle_cycles = 800;
        if (!$value$plusargs("step_cycles=%d", step_cycles)) step_cycles = 12;
        if (!$value$plusargs("step_at=%d", step_at)) step_at = 40;

        repeat (4) @(ring.reference_edge);

            // reset to lock from a cold start, ILCM mode
        if (figure == "lock_time") begin
                record = $fopen(record_path, "w");
                @(ring.reference_edge);
                #3;
                ring.restart_divider();
                ring.align_next_edge(start_error_s);
                start_cycle = ring.cycle;
                rst_n = 1'b1;
                released = $realtime;
                // Any other N is written after reset and timed from the write, which restarts the sequence.
                if (n != 24) begin
                    bus_write(ADDR_N, 16'(n));
                    released = $realtime;
                end
                fork
                    begin
                        @(posedge lock);
                        $display("lock at %.6f us", ($realtime - released) * 1.0e-6);
                    end
                    begin
                        repeat (cycles_limit) @(ring.reference_edge);
                        $display("no lock in %0d cycles", cycles_limit);
                    end
                join_any
                disable fork;
        end else if (figure == "track_step") begin
            // free-running frequency step of step_lsb DAC steps, strapped into TRACK and locked first
                strap_track = 1'b1;
                @(ring.reference_edge);
                rst_n = 1'b1;
                repeat (4) @(ring.reference_edge);
                if (gain > 0) begin
                    bus_write(ADDR_GAIN, 16'(gain));
                    @(ring.reference_edge);
                end
                ring.align_next_edge(0.0);
                repeat (settle_cycles) @(ring.reference_edge);
                $display("locked before the step: %0d", lock);
                record = $fopen(record_path, "w");
                start_cycle = ring.cycle + step_at;
                repeat (step_at) @(ring.reference_edge);
                ring.frequency_offset_hz = step_lsb * ring.lsb_hz();
                $display("step of %.3f MHz at code %0d", ring.frequency_offset_hz * 1.0e-6, dac);
                repeat (cycles_limit) @(ring.reference_edge);
                $display("locked after the step: %0d, state %0d", lock, state);
        end else if (figure == "phase_step") begin
            // reference phase step of +step_s, then -step_s, from the preset codes with a start error
                strap_track = 1'b1;
                @(ring.reference_edge);
                rst_n = 1'b1;
                repeat (4) @(ring.reference_edge);
                // tracking gain as the transistor loop writes it
                if (gain > 0) begin
                    bus_write(ADDR_GAIN, 16'(gain));
                    @(ring.reference_edge);
                end
                // after the code read that follows the edge, so the next edge sees exactly the start error
                #3;
                // Settle the ring at the strap now, as the transistor deck starts from its preset voltages.
                // Left to the starver RC, it runs off the reset codes for several time constants and slips.
                ring.settle_codes(strap_dac);
                start_cycle = ring.cycle + 1;
                ring.align_next_edge(start_error_s);
                record = $fopen(record_path, "w");
                repeat (step_at) @(ring.reference_edge);
                ring.reference_step(step_s);
                repeat (step_cycles) @(ring.reference_edge);
                ring.reference_step(-step_s);
                repeat (step_cycles + 1) @(ring.reference_edge);
        end else begin
            $fatal(1, "unknown +figure=%s", figure);
        end
        // the record line of the last edge is written in this same time step
        #1;
        $fclose(record);
        record = 0;
        $display("model run done");
        $finish(0);
    end
endmodule
