// ilcm_ctrl for ngspice d_cosim (Icarus, ivlng)
`timescale 1ps/1ps

// One input and one output vector, because vlnggen reorders separate ports. d_cosim maps the first node of
// each bracketed list to the vector's MSB, so the node lists read in the order of the concatenations below:
//   [clk_ref rst_n clk_div bb rot]
//   [band3 band2 band1 band0 range1 range0 dac6 dac5 dac4 dac3 dac2 dac1 dac0 inj_en str2 str1 str0 p3 p2 p1 p0 lock]
module ilcm_cosim (
    input  wire [4:0]  digital_in,
    output wire [21:0] digital_out
);
    // bb and rot are read at the clk_ref edge, so they must not change in the same SPICE step as clk_ref.
    // The samplers decide after the reference edge, which gives the loop one cycle of latency.
    wire clk_ref = digital_in[4];
    wire rst_n   = digital_in[3];
    wire clk_div = digital_in[2];
    wire bb      = digital_in[1];
    wire rot     = digital_in[0];

    wire [1:0]  range_code;
    wire [3:0]  band;
    wire [6:0]  dac;
    wire        inj_en;
    wire [2:0]  str;
    wire [3:0]  p;
    wire        lock;
    wire        lor;
    wire        cal_fail;
    wire        err;
    wire [3:0]  state;
    wire [15:0] bus_rdata;

    // straps and start-up writes from plusargs
    // The range strap defaults to 2, the base current alone, as decks without +strap_range expect.
    reg       strap_track = 1'b0;
    reg [1:0] strap_range = 2'd2;
    reg [3:0] strap_band  = 4'd0;
    reg [6:0] strap_dac   = 7'd0;
    reg [7:0] strap_fraction = 8'd0;
    integer   value;
    integer   write_n        = -1;
    integer   write_strength = -1;
    integer   write_gain     = -1;

    initial begin
        if ($value$plusargs("strap_track=%d", value)) strap_track = (value != 0);
        if ($value$plusargs("strap_range=%d", value)) strap_range = value[1:0];
        if ($value$plusargs("strap_band=%d", value))  strap_band  = value[3:0];
        if ($value$plusargs("strap_dac=%d", value))   strap_dac   = value[6:0];
        if ($value$plusargs("strap_fraction=%d", value)) strap_fraction = value[7:0];
        if ($value$plusargs("n=%d", value))           write_n        = value;
        if ($value$plusargs("strength=%d", value))    write_strength = value;
        if ($value$plusargs("gain=%d", value))        write_gain     = value;
        $display("ilcm_cosim: strap_track=%0d strap_range=%0d strap_band=%0d strap_dac=%0d strap_fraction=%0d n=%0d strength=%0d gain=%0d",
                 strap_track, strap_range, strap_band, strap_dac, strap_fraction, write_n, write_strength,
                 write_gain);
    end

    // The writes wait until the controller's own reset release (two clk_ref edges) has passed. Gain goes first
    // because a write of N or strength restarts the controller.
    reg        bus_we    = 1'b0;
    reg [3:0]  bus_addr  = 4'd0;
    reg [15:0] bus_wdata = 16'd0;
    reg [2:0]  write_step = 3'd0;

    always @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            bus_we     <= 1'b0;
            write_step <= 3'd0;
        end else begin
            bus_we <= 1'b0;
            if (write_step < 3'd6)
                write_step <= write_step + 3'd1;
            case (write_step)
                3'd3: if (write_gain >= 0) begin
                    bus_we <= 1'b1; bus_addr <= 4'h3; bus_wdata <= write_gain[15:0];
                end
                3'd4: if (write_strength >= 0) begin
                    bus_we <= 1'b1; bus_addr <= 4'h2; bus_wdata <= write_strength[15:0];
                end
                3'd5: if (write_n >= 0) begin
                    bus_we <= 1'b1; bus_addr <= 4'h0; bus_wdata <= write_n[15:0];
                end
                default: ;
            endcase
        end
    end

    // A strapped deck starts from an operating point at the strapped codes, so the codes leave at their strapped
    // values from time zero until the controller has loaded them. Its reset values would otherwise reach the
    // DAC and the bank for the first reference edges and kick the starver low-pass and the bank's plates, which
    // take tens of ns to settle.
    reg started = 1'b0;
    always @(posedge clk_ref)
        if (state === 4'd4) started <= 1'b1;
    wire hold = strap_track && !started;

    assign digital_out = hold ? {strap_band, strap_range, strap_dac, inj_en, str, p, lock}
                              : {band, range_code, dac, inj_en, str, p, lock};

    ilcm_ctrl ctrl (
        .clk_ref, .rst_n, .clk_div, .bb, .rot,
        .bus_we, .bus_addr, .bus_wdata, .bus_rdata,
        .strap_track, .strap_range, .strap_band, .strap_dac, .strap_fraction,
        .range_code, .band, .dac, .inj_en, .str, .p,
        .lock, .lor, .cal_fail, .err, .state
    );
endmodule
