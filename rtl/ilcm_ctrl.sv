// The controller sets the band, DAC and injection codes of the injection-locked ring and keeps it on frequency.
// After reset it steps through RESET, BAND, FINE, INJECT and TRACK, or jumps from RESET to TRACK when strapped.
// In TRACK an accumulator integrates sampler A's late/early decisions, and a first-order sigma-delta on its
// fraction bits dithers the DAC LSB so that the mean code equals the accumulator value. Lock also counts divider
// periods against reference cycles, because the sampled ring looks the same on the neighbouring harmonics.

module ilcm_ctrl #(
    parameter int FRACTION_BITS = 8
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_div,
    input  logic        bb,
    input  logic        rot,

    input  logic        bus_we,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    input  logic        strap_track,
    input  logic [3:0]  strap_band,
    input  logic [6:0]  strap_dac,

    output logic [3:0]  band,
    output logic [6:0]  dac,
    output logic        inj_en,
    output logic [2:0]  str,
    output logic [3:0]  p,

    output logic        lock,
    output logic        lor,
    output logic        cal_fail,
    output logic        err,
    output logic [2:0]  state
);

    localparam int ACC_BITS = 7 + FRACTION_BITS;
    localparam logic [ACC_BITS-1:0] ACC_MAX = ACC_BITS'(127) << FRACTION_BITS;
    localparam logic [4:0] GAIN_MAX = 5'd20;
    localparam int LOCK_WINDOW = 64;
    localparam int BALANCE_LOW = 20;
    localparam int BALANCE_HIGH = 44;
    localparam int SILENT_PERIODS = 4;
    localparam int DIVIDER_COUNT_BITS = 4;
    localparam int PERIODS_LOW = LOCK_WINDOW - 1;
    localparam int PERIODS_HIGH = LOCK_WINDOW + 1;

    // register addresses
    localparam logic [3:0] ADDR_N           = 4'h0;
    localparam logic [3:0] ADDR_MODE        = 4'h1;
    localparam logic [3:0] ADDR_STRENGTH    = 4'h2;
    localparam logic [3:0] ADDR_GAIN        = 4'h3;
    localparam logic [3:0] ADDR_PRESET      = 4'h4;
    localparam logic [3:0] ADDR_RESTART     = 4'h5;
    localparam logic [3:0] ADDR_STATUS      = 4'h6;
    localparam logic [3:0] ADDR_DAC         = 4'h7;
    localparam logic [3:0] ADDR_ACCUMULATOR = 4'h8;

    // BAND, FINE, INJECT and FLL are not built yet. Entered, they hold the codes and wait.
    typedef enum logic [2:0] {
        RESET  = 3'd0,
        BAND   = 3'd1,
        FINE   = 3'd2,
        INJECT = 3'd3,
        TRACK  = 3'd4,
        FLL    = 3'd5
    } state_t;

    state_t current_state;

    logic rst_ref_n;
    logic rst_div_n;

    logic [4:0] divide_ratio;
    logic       mode_fll;
    logic [2:0] strength;
    logic [4:0] gain;
    logic [3:0] preset_band;
    logic [6:0] preset_dac;
    logic       preset_override;
    logic       n_valid;
    logic       restart;
    logic       error_flag;

    logic [ACC_BITS-1:0]      accumulator;
    logic [ACC_BITS:0]        accumulator_up;
    logic [ACC_BITS-1:0]      accumulator_down;
    logic [ACC_BITS-1:0]      accumulator_next;
    logic [FRACTION_BITS-1:0] residue;
    logic [FRACTION_BITS:0]   residue_sum;
    logic [3:0]               band_code;
    logic [6:0]               dac_code;

    logic [5:0] window_count;
    logic [6:0] late_count;
    logic [6:0] late_total;
    logic       window_done;
    logic       window_end;
    logic       window_good;
    logic       balanced;
    logic       slip;
    logic       lock_flag;
    logic       lock_lost;

    logic [DIVIDER_COUNT_BITS-1:0] divider_count;
    logic [DIVIDER_COUNT_BITS-1:0] divider_count_next;
    logic [DIVIDER_COUNT_BITS-1:0] divider_gray;
    logic [DIVIDER_COUNT_BITS-1:0] divider_gray_ref;
    logic [DIVIDER_COUNT_BITS-1:0] divider_count_ref;
    logic [DIVIDER_COUNT_BITS-1:0] divider_count_last;
    logic [DIVIDER_COUNT_BITS-1:0] divider_step;
    logic [6:0]                    period_count;
    logic [7:0]                    period_sum;
    logic [6:0]                    period_total;
    logic                          on_frequency;

    logic [1:0] ref_gray;
    logic [1:0] ref_gray_div;
    logic [1:0] ref_gray_seen;
    logic [2:0] silent_count;
    logic       lor_div;
    logic       lor_ref;
    logic       lor_ref_last;
    logic       reference_back;

    // reset release per domain
    ilcm_reset_sync reset_sync_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    ilcm_reset_sync reset_sync_div (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

    // register writes
    assign n_valid = (bus_wdata >= 16'd20) && (bus_wdata <= 16'd28);
    assign restart = bus_we && (((bus_addr == ADDR_N) && n_valid) || (bus_addr == ADDR_MODE)
                                || (bus_addr == ADDR_STRENGTH) || ((bus_addr == ADDR_RESTART) && bus_wdata[0]));

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            divide_ratio    <= 5'd24;
            mode_fll        <= 1'b0;
            strength        <= 3'b111;
            gain            <= 5'd16;
            preset_band     <= 4'd8;
            preset_dac      <= 7'd64;
            preset_override <= 1'b0;
            error_flag      <= 1'b0;
        end else begin
            if (bus_we) begin
                case (bus_addr)
                    ADDR_N: begin
                        if (n_valid)
                            divide_ratio <= bus_wdata[4:0];
                        else
                            error_flag <= 1'b1;
                    end
                    ADDR_MODE:     mode_fll <= bus_wdata[0];
                    ADDR_STRENGTH: strength <= bus_wdata[2:0];
                    ADDR_GAIN:     gain <= (bus_wdata > 16'(GAIN_MAX)) ? GAIN_MAX : bus_wdata[4:0];
                    ADDR_PRESET: begin
                        preset_band     <= bus_wdata[3:0];
                        preset_dac      <= bus_wdata[10:4];
                        preset_override <= bus_wdata[15];
                    end
                    ADDR_RESTART: begin
                        if (bus_wdata[0])
                            error_flag <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // register reads
    always_comb begin
        bus_rdata = 16'h0000;
        case (bus_addr)
            ADDR_N:           bus_rdata = {11'd0, divide_ratio};
            ADDR_MODE:        bus_rdata = {15'd0, mode_fll};
            ADDR_STRENGTH:    bus_rdata = {13'd0, strength};
            ADDR_GAIN:        bus_rdata = {11'd0, gain};
            ADDR_PRESET:      bus_rdata = {preset_override, 4'd0, preset_dac, preset_band};
            ADDR_STATUS:      bus_rdata = {band_code, 5'd0, error_flag, cal_fail, lor_ref, lock_flag, current_state};
            ADDR_DAC:         bus_rdata = {9'd0, dac_code};
            ADDR_ACCUMULATOR: bus_rdata = {1'b0, accumulator};
            default:          bus_rdata = 16'h0000;
        endcase
    end

    // accumulator step
    // The accumulator saturates at 127.0 rather than 127 + 255/256, so the dither never carries past the top code.
    assign accumulator_up   = {1'b0, accumulator} + (ACC_BITS + 1)'(gain);
    assign accumulator_down = (accumulator < ACC_BITS'(gain)) ? '0 : accumulator - ACC_BITS'(gain);
    assign accumulator_next = !bb ? accumulator_down
                            : (accumulator_up > {1'b0, ACC_MAX}) ? ACC_MAX : accumulator_up[ACC_BITS-1:0];

    // first-order sigma-delta
    assign residue_sum = {1'b0, residue} + {1'b0, accumulator_next[FRACTION_BITS-1:0]};

    // divider periods in the reference domain
    // The window sees 63 to 65 periods at exactly N, not only 64. A divider edge that lands in the synchroniser's
    // aperture resolves either way at both ends of the window. Neighbouring harmonics give 61 or 62 and 66 or 67
    // at N = 28, and further out at smaller N.
    function automatic logic [DIVIDER_COUNT_BITS-1:0] gray_to_binary(input logic [DIVIDER_COUNT_BITS-1:0] gray);
        logic [DIVIDER_COUNT_BITS-1:0] binary;
        binary = gray;
        for (int shift = 1; shift < DIVIDER_COUNT_BITS; shift++)
            binary = binary ^ (gray >> shift);
        return binary;
    endfunction

    assign divider_count_ref = gray_to_binary(divider_gray_ref);
    assign divider_step      = divider_count_ref - divider_count_last;
    assign period_sum        = {1'b0, period_count} + 8'(divider_step);
    assign period_total      = period_sum[7] ? 7'd127 : period_sum[6:0];
    assign on_frequency      = (period_total >= 7'(PERIODS_LOW)) && (period_total <= 7'(PERIODS_HIGH));

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            divider_count_last <= '0;
        else
            divider_count_last <= divider_count_ref;
    end

    // Lock is a window of 64 TRACK cycles with 20 to 44 late decisions, rot = 1 throughout and the divider on N.
    assign slip        = !rot;
    assign late_total  = late_count + 7'(bb);
    assign window_done = (window_count == 6'(LOCK_WINDOW - 1));
    assign window_end  = window_done && !lor_ref;
    assign balanced    = (late_total >= 7'(BALANCE_LOW)) && (late_total <= 7'(BALANCE_HIGH));
    assign window_good = balanced && on_frequency;
    assign lock_lost   = lock_flag && window_end && !window_good;

    // sequencer, tracking and lock
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            current_state <= RESET;
            accumulator   <= {7'd64, FRACTION_BITS'(0)};
            residue       <= '0;
            band_code     <= 4'd8;
            dac_code      <= 7'd64;
            window_count  <= '0;
            late_count    <= '0;
            period_count  <= '0;
            lock_flag     <= 1'b0;
        end else if (restart) begin
            current_state <= RESET;
            window_count  <= '0;
            late_count    <= '0;
            period_count  <= '0;
            lock_flag     <= 1'b0;
        end else begin
            case (current_state)
                // Straps are static pins, so they are read here without a synchroniser.
                RESET: begin
                    residue      <= '0;
                    window_count <= '0;
                    late_count   <= '0;
                    period_count <= '0;
                    lock_flag    <= 1'b0;
                    if (strap_track) begin
                        accumulator   <= {strap_dac, FRACTION_BITS'(0)};
                        band_code     <= strap_band;
                        dac_code      <= strap_dac;
                        current_state <= TRACK;
                    end else begin
                        accumulator   <= {preset_dac, FRACTION_BITS'(0)};
                        band_code     <= preset_band;
                        dac_code      <= preset_dac;
                        current_state <= BAND;
                    end
                end

                TRACK: begin
                    // While injection is off the decisions mean nothing, so the codes hold and the window restarts.
                    // lor_ref is the synchronised copy of the flag that gates inj_en.
                    if (!lor_ref) begin
                        accumulator <= accumulator_next;
                        residue     <= residue_sum[FRACTION_BITS-1:0];
                        dac_code    <= accumulator_next[ACC_BITS-1:FRACTION_BITS] + 7'(residue_sum[FRACTION_BITS]);
                    end

                    if (slip || window_done || lor_ref) begin
                        window_count <= '0;
                        late_count   <= '0;
                        period_count <= '0;
                    end else begin
                        window_count <= window_count + 6'd1;
                        late_count   <= late_total;
                        period_count <= period_total;
                    end
                    if (slip)
                        lock_flag <= 1'b0;
                    else if (window_end)
                        lock_flag <= window_good;

                    // A strapped run stays in TRACK, because BAND cannot calibrate yet and would turn injection off.
                    if ((slip || lock_lost || reference_back) && !strap_track)
                        current_state <= BAND;
                end

                default: begin
                    window_count <= '0;
                    late_count   <= '0;
                    period_count <= '0;
                    lock_flag    <= 1'b0;
                end
            endcase

            // override wins over every state
            if (preset_override) begin
                accumulator <= {preset_dac, FRACTION_BITS'(0)};
                residue     <= '0;
                band_code   <= preset_band;
                dac_code    <= preset_dac;
            end
        end
    end

    // reference edges seen from the divider clock
    // They cross as a two-bit Gray count rather than a toggle. With divider edges inside the synchroniser's
    // aperture a toggle can look still for several divider periods in a row and raise lor, while the Gray count
    // looks still for at most one.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ref_gray <= 2'b00;
        else
            ref_gray <= {ref_gray[0], !ref_gray[1]};
    end

    ilcm_sync #(.WIDTH(2)) sync_ref_gray (.clk(clk_div), .rst_n(rst_div_n), .d(ref_gray), .q(ref_gray_div));

    // divider period counter
    // The count crosses in Gray code straight from its own flops, so a sample taken mid-change reads either
    // neighbour and never a third value.
    assign divider_count_next = divider_count + 1'b1;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            divider_count <= '0;
            divider_gray  <= '0;
        end else begin
            divider_count <= divider_count_next;
            divider_gray  <= divider_count_next ^ (divider_count_next >> 1);
        end
    end

    ilcm_sync #(.WIDTH(DIVIDER_COUNT_BITS)) sync_divider_gray (
        .clk(clk_ref), .rst_n(rst_ref_n), .d(divider_gray), .q(divider_gray_ref)
    );

    // loss of reference
    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            ref_gray_seen <= 2'b00;
            silent_count  <= '0;
        end else begin
            ref_gray_seen <= ref_gray_div;
            if (ref_gray_div != ref_gray_seen)
                silent_count <= '0;
            else if (silent_count != 3'(SILENT_PERIODS))
                silent_count <= silent_count + 3'd1;
        end
    end

    assign lor_div = (silent_count == 3'(SILENT_PERIODS));

    ilcm_sync sync_lor (.clk(clk_ref), .rst_n(rst_ref_n), .d(lor_div), .q(lor_ref));

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            lor_ref_last <= 1'b0;
        else
            lor_ref_last <= lor_ref;
    end

    assign reference_back = lor_ref_last && !lor_ref;

    // outputs
    // Injection is gated by the divider-domain flag directly, because clk_ref is gone when that flag rises.
    assign band     = band_code;
    assign dac      = dac_code;
    assign inj_en   = ((current_state == INJECT) || (current_state == TRACK)) && !lor_div;
    assign str      = strength;
    assign p        = 4'(divide_ratio - 5'd16);
    assign lock     = lock_flag;
    assign lor      = lor_div;
    assign cal_fail = 1'b0;  // only INJECT can fail a calibration
    assign err      = error_flag;
    assign state    = current_state;

endmodule

// two-flop synchroniser
module ilcm_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule

// reset release
module ilcm_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta       <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta       <= 1'b1;
            rst_sync_n <= meta;
        end
    end
endmodule
