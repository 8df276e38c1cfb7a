// The model alone with fixed codes, for its unit tests
`timescale 1ps/1fs

module tb_ring_only;
    logic [1:0] range_code = 2'd2;
    logic [3:0] band = 4'd0;
    logic [6:0] dac = 7'd0;
    logic       inj_en = 1'b0;
    logic [2:0] str = 3'd7;
    logic [3:0] p = 4'd8;
    logic       clk_ref, clk_div, bb, rot;
    int         value, cycles, divider;
    real        offset_hz, start_error;
    string      path;

    ilcm_model ring (.*);

    always @(posedge clk_div)
        if (divider != 0)
            $fwrite(divider, "%.6e\n", $realtime * 1.0e-12);

    initial begin
        divider = 0;
        if ($value$plusargs("band=%d", value)) band = 4'(value);
        if ($value$plusargs("dac=%d", value)) dac = 7'(value);
        if ($value$plusargs("range=%d", value)) range_code = 2'(value);
        if ($value$plusargs("inject=%d", value)) inj_en = value[0];
        if ($value$plusargs("strength=%d", value)) str = 3'(value);
        if ($value$plusargs("n=%d", value)) p = 4'(value - 16);
        if ($value$plusargs("offset_hz=%f", offset_hz)) ring.frequency_offset_hz = offset_hz;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 50;
        if ($value$plusargs("divider=%s", path)) divider = $fopen(path, "w");
        if (!$value$plusargs("start_error=%f", start_error)) start_error = 0.0;
        repeat (2) @(ring.reference_edge);
        ring.align_next_edge(start_error);
        repeat (cycles) @(ring.reference_edge);
        $display("model run done");
        $finish(0);
    end
endmodule
