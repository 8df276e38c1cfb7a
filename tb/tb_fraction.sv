// ilcm_ctrl elaborated at one fraction width, given as FRACTION on the command line
module tb_fraction;
    ilcm_ctrl #(.FRACTION_BITS(`FRACTION)) dut (
        .clk_ref(1'b0), .rst_n(1'b0), .clk_div(1'b0), .bb(1'b0), .rot(1'b0),
        .bus_we(1'b0), .bus_addr(4'h0), .bus_wdata(16'h0000), .bus_rdata(),
        .strap_track(1'b0), .strap_range(2'd0), .strap_band(4'd0), .strap_dac(7'd0),
        .strap_fraction('0),
        .range_code(), .band(), .dac(), .inj_en(), .str(), .p(),
        .lock(), .lor(), .cal_fail(), .err(), .state()
    );
endmodule
