// Reset test of ilcm_ctrl: unknown output bits on every edge of both clocks
`timescale 1ps/1ps

module tb_reset;
    localparam int REF_HALF_PERIOD = 2000;

    // Units 0 and 1 share every input except the strap, one unstrapped and one strapped into TRACK. Units 2 and 3
    // are the same pair held in reset from time zero, so a flop that leaves reset without a value shows at once.
    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       rst_n;
    logic       rst_cold_n;
    logic       bb;
    logic       rot;
    logic       bus_we = 1'b0;
    logic [3:0] bus_addr = 4'h6;
    logic [15:0] bus_wdata = 16'd0;

    logic [15:0] bus_rdata  [4];
    logic [1:0]  range_code [4];
    logic [3:0]  band       [4];
    logic [6:0]  dac        [4];
    logic        inj_en     [4];
    logic [2:0]  str        [4];
    logic [3:0]  p          [4];
    logic        lock       [4];
    logic        lor        [4];
    logic        cal_fail   [4];
    logic        err        [4];
    logic [3:0]  state      [4];

    wire [3:0] unit_rst_n = {rst_cold_n, rst_cold_n, rst_n, rst_n};

    for (genvar unit = 0; unit < 4; unit++) begin : units
        ilcm_ctrl dut (
            .clk_ref, .rst_n(unit_rst_n[unit]), .clk_div, .bb, .rot,
            .bus_we, .bus_addr, .bus_wdata, .bus_rdata(bus_rdata[unit]),
            .strap_track(1'(unit % 2)), .strap_range(2'd1), .strap_band(4'd6), .strap_dac(7'd57),
            .strap_fraction(8'd77),
            .range_code(range_code[unit]), .band(band[unit]), .dac(dac[unit]), .inj_en(inj_en[unit]),
            .str(str[unit]), .p(p[unit]), .lock(lock[unit]), .lor(lor[unit]), .cal_fail(cal_fail[unit]),
            .err(err[unit]), .state(state[unit])
        );
    end

    // Icarus 13 reports a concatenation of nets as unknown inside $isunknown, so the outputs are gathered first.
    logic [44:0] outputs [4];

    for (genvar unit = 0; unit < 4; unit++) begin : gather
        assign outputs[unit] = {range_code[unit], band[unit], dac[unit], inj_en[unit], str[unit], p[unit],
                                lock[unit], lor[unit], cal_fail[unit], err[unit], state[unit], bus_rdata[unit]};
    end

    // clocks
    bit  ref_running = 1'b1;
    bit  div_running = 1'b0;
    real div_half_period = 2000.0 * 24.0 / 25.0;

    always begin
        #REF_HALF_PERIOD;
        if (ref_running)
            clk_ref = !clk_ref;
    end

    always begin
        #(div_half_period);
        if (div_running)
            clk_div = !clk_div;
    end

    // unknown bits at every edge
    bit counting = 1'b0;
    int unknown_bits = 0;
    int unknown_before_reset = 0;
    int edges = 0;

    // cold pair: reset asserted from time zero, then as rst_n
    initial rst_cold_n = 1'b0;
    always @(rst_n) rst_cold_n = (rst_n === 1'b1);

    function automatic int unknown_count(input int first, input int last);
        int total = 0;
        for (int unit = first; unit <= last; unit++)
            for (int bit_index = 0; bit_index < 45; bit_index++)
                if (outputs[unit][bit_index] !== 1'b0 && outputs[unit][bit_index] !== 1'b1)
                    total++;
        return total;
    endfunction

    task automatic sample_edge();
        #1;
        unknown_bits += unknown_count(2, 3);
        edges++;
        if (counting)
            unknown_bits += unknown_count(0, 1);
        else
            unknown_before_reset += unknown_count(0, 1);
    endtask

    always @(posedge clk_ref or negedge clk_ref) sample_edge();
    always @(posedge clk_div or negedge clk_div) sample_edge();

    // decisions from a free-running ring, known from the reset release on
    int seed = 5;

    always @(negedge clk_ref) begin
        if (rst_n === 1'b1) begin
            bb  = $random(seed) % 2 != 0;
            rot = ($random(seed) % 8) != 0;
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge clk_ref);
    endtask

    initial begin
        // rst_n undriven, decisions unknown, divider stopped
        rst_n = 1'bz;
        bb    = 1'bx;
        rot   = 1'bx;
        cycles(10);

        // reset asserted; counting starts here because flops have no value before their reset
        rst_n = 1'b0;
        #1;
        counting = 1'b1;
        cycles(8);

        // release with the divider stopped
        bb  = 1'b0;
        rot = 1'b1;
        rst_n = 1'b1;
        cycles(400);

        // divider running: the unstrapped unit calibrates
        div_running = 1'b1;
        cycles(3000);

        // divider stopped again, then the reference stopped with the divider running
        div_running = 1'b0;
        cycles(100);
        div_running = 1'b1;
        cycles(10);
        ref_running = 1'b0;
        #(2 * div_half_period * 40);
        ref_running = 1'b1;
        cycles(300);

        // reset asserted in mid-run with both clocks running
        @(posedge clk_div);
        #7;
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(600);

        $display("before reset: %0d unknown output bits (not counted, the flops have no value yet)",
                 unknown_before_reset);
        $display("edges sampled = %0d", edges);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish(0);
    end
endmodule
