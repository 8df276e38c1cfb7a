// The controller calibrates the injection-locked ring and keeps it on frequency. With injection off it picks the
// current range and band from counts of divider edges, then the DAC code from two counts and a search on the
// rotation of the sampler pair. It turns injection on at a cycle when the pair shows the ring near the injection
// null, and then tracks sampler A with an accumulator whose fraction bits dither the DAC LSB. The divider clock is
// a second domain that counts its own periods and watches for a lost reference. bb and rot must be driven to known
// levels from the first reference edge after reset, because an unknown decision would stay in the accumulator for
// good.

module ilcm_ctrl #(
    parameter int FRACTION_BITS = 8,
    parameter int SETTLE_TAU = 12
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
    input  logic [1:0]  strap_range,
    input  logic [3:0]  strap_band,
    input  logic [6:0]  strap_dac,
    input  logic [FRACTION_BITS-1:0] strap_fraction,

    output logic [1:0]  range_code,
    output logic [3:0]  band,
    output logic [6:0]  dac,
    output logic        inj_en,
    output logic [2:0]  str,
    output logic [3:0]  p,

    output logic        lock,
    output logic        lor,
    output logic        cal_fail,
    output logic        err,
    output logic [3:0]  state
);

    // tracking loop
    localparam int ACC_BITS = 7 + FRACTION_BITS;
    localparam logic [ACC_BITS-1:0] ACC_MAX = ACC_BITS'(127) << FRACTION_BITS;
    localparam logic [ACC_BITS-1:0] ACC_LSB = ACC_BITS'(1) << FRACTION_BITS;
    localparam logic [ACC_BITS-1:0] ACC_HALF = ACC_BITS'(1) << (FRACTION_BITS - 1);
    localparam int GAIN_MAX = (79 * (2 ** FRACTION_BITS)) / 1000;
    localparam int GAIN_RESET = (FRACTION_BITS >= 7) ? (2 ** FRACTION_BITS) / 128 : 1;
    localparam int GAIN_BITS = $clog2(GAIN_MAX + 1);

    // The gain field and the two-word accumulator read are sized for 6 to 16 fraction bits.
    if (FRACTION_BITS < 6 || FRACTION_BITS > 16) begin : fraction_bits_check
        $error("FRACTION_BITS must be 6 to 16");
    end

    // Lock accepts 16 to 48 late decisions of 64, so that the 45 to 48 that a 2-LSB frequency step reads while
    // tracking catches up still count as balanced.
    localparam int LOCK_WINDOW = 64;
    localparam int BALANCE_LOW = 16;
    localparam int BALANCE_HIGH = 48;
    localparam int PERIODS_LOW = LOCK_WINDOW - 1;
    localparam int PERIODS_HIGH = LOCK_WINDOW + 1;
    localparam int UNBALANCED_LIMIT = 16;

    // start-up windows in reference cycles
    localparam int RANGE_WINDOW = 64;
    localparam int BAND_WINDOW = 128;
    localparam int FINE_WINDOW = 256;
    localparam int RECOUNT_WINDOW = 128;
    localparam int ROTATION_WINDOW = 32;
    localparam int HALF_WINDOW = 128;
    localparam int CAPTURE_WINDOW = 16;
    localparam int INJECT_WINDOW = 64;
    localparam int ALIGN_WINDOW = 32;
    localparam int NUDGED_WINDOW = 128;
    localparam int FLL_WINDOW = 256;
    localparam int RELOCK_WINDOW = 32;
    localparam int RELOCK_NUDGES = 4;
    localparam int RELOCK_LIMIT = 6;
    localparam int HELD_WINDOWS = 8;

    // The rotation sum runs through every window, so it holds one step a cycle over the longest.
    localparam int ROTATION_BITS = $clog2(FLL_WINDOW + 1) + 1;

    // Range from the count at band 8, DAC 64 and r = 2. The steps of 0.5, 0.75, 1.0 and 1.25 of the base current
    // are split at their geometric means, so a count above 104 (of 64) wants r = 0.
    localparam int RANGE_LIMIT_0 = 104;
    localparam int RANGE_LIMIT_1 = 73;
    localparam int RANGE_LIMIT_3 = 58;

    // The band search runs at DAC 96, so the target in the chosen band lies at most one band step (about 69
    // codes at tt) below it and lands near the middle of the DAC.
    localparam logic [6:0] BAND_DAC = 7'd96;
    localparam logic [6:0] FINE_LOW_DAC = 7'd32;
    localparam logic [6:0] END_MARGIN = 7'd12;
    localparam int BAND_STEP_CODES = 69;
    localparam int STEP_LIMIT = 4096;
    localparam int INJECT_RETRIES = 3;
    localparam int RESTART_LIMIT = 2;
    localparam int SLIP_SPAN = 256;

    // Counters hold 3.6 divider periods a reference cycle over a FINE window, plus 10%.
    localparam int COUNT_BITS = 10;
    localparam int DIVIDER_COUNT_BITS = 4;
    localparam int SILENT_PERIODS = 8;

    // settling waits
    // The ring's frequency follows a code step with a time constant of 38 to 48 ns (the starver RC behind the bias
    // mirrors, measured at ff and tt), 10 to 12 reference cycles, and SETTLE_TAU takes 12. A count window of 128
    // or 256 cycles averages the tail of a change, so two time constants do before a count, and three after a
    // range change, which can halve the current. A 32-cycle rotation window averages far less, so a move of S
    // codes waits tau x (ln(S) + 1). That leaves 0.37 code at the window's start and a mean error near 1/8 code,
    // small enough for the last two decisions, which pick the nearer code.
    localparam int SETTLE_COUNT = 2 * SETTLE_TAU;
    localparam int SETTLE_RANGE = 3 * SETTLE_TAU;
    localparam int SETTLE_LONGEST = (SETTLE_TAU * 585) / 100;
    localparam int SETTLE_BITS = $clog2(SETTLE_LONGEST + SETTLE_RANGE + 1);

    // register addresses
    localparam logic [3:0] ADDR_N           = 4'h0;
    localparam logic [3:0] ADDR_MODE        = 4'h1;
    localparam logic [3:0] ADDR_STRENGTH    = 4'h2;
    localparam logic [3:0] ADDR_GAIN        = 4'h3;
    localparam logic [3:0] ADDR_PRESET      = 4'h4;
    localparam logic [3:0] ADDR_RESTART     = 4'h5;
    localparam logic [3:0] ADDR_STATUS      = 4'h6;
    localparam logic [3:0] ADDR_DAC         = 4'h7;
    localparam logic [3:0] ADDR_ACC_LOW     = 4'h8;
    localparam logic [3:0] ADDR_ACC_HIGH    = 4'h9;
    localparam logic [3:0] ADDR_COUNT       = 4'hA;

    typedef enum logic [3:0] {
        RESET  = 4'd0,
        BAND   = 4'd1,
        FINE   = 4'd2,
        INJECT = 4'd3,
        TRACK  = 4'd4,
        FLL    = 4'd5,
        FAIL   = 4'd6
    } state_t;

    // steps inside BAND, FINE and INJECT
    localparam logic [2:0] STEP_RANGE   = 3'd0;
    localparam logic [2:0] STEP_SEARCH  = 3'd1;
    localparam logic [2:0] STEP_LOW     = 3'd0;
    localparam logic [2:0] STEP_HIGH    = 3'd1;
    localparam logic [2:0] STEP_DIVIDE  = 3'd2;
    localparam logic [2:0] STEP_ROTATE  = 3'd3;
    localparam logic [2:0] STEP_FINAL   = 3'd4;
    localparam logic [2:0] STEP_RECOUNT = 3'd5;
    localparam logic [2:0] STEP_CAPTURE = 3'd0;
    localparam logic [2:0] STEP_WINDOW  = 3'd1;
    localparam logic [2:0] STEP_ALIGN   = 3'd2;

    state_t current_state;
    logic [2:0] step;

    logic rst_ref_n;
    logic rst_div_n;

    // registers
    logic [4:0]           divide_ratio;
    logic                 mode_fll;
    logic [2:0]           strength;
    logic [GAIN_BITS-1:0] gain;
    logic [1:0]           preset_range;
    logic [3:0]           preset_band;
    logic [6:0]           preset_dac;
    logic                 preset_override;
    logic                 n_valid;
    logic                 restart;
    logic                 error_flag;

    // codes and tracking
    logic [ACC_BITS-1:0]      accumulator;
    logic [ACC_BITS:0]        accumulator_up;
    logic [ACC_BITS-1:0]      accumulator_down;
    logic [ACC_BITS-1:0]      accumulator_step;
    logic [ACC_BITS-1:0]      accumulator_next;
    logic [6:0]               accumulator_code;
    logic [FRACTION_BITS-1:0] residue;
    logic [FRACTION_BITS:0]   residue_sum;
    logic [1:0]               range_value;
    logic [3:0]               band_code;
    logic [6:0]               dac_code;
    logic                     inject_flag;
    logic                     lock_flag;
    logic                     cal_fail_flag;

    // windows
    logic [SETTLE_BITS-1:0] settle_count;
    logic [7:0]             window_count;
    logic [7:0]             window_last_index;
    logic                   window_last;
    logic [COUNT_BITS-1:0]  edge_count;
    logic [COUNT_BITS:0]    edge_sum;
    logic [COUNT_BITS-1:0]  edge_total;
    logic [COUNT_BITS-1:0]  last_count;
    logic signed [ROTATION_BITS-1:0] rotation_sum;
    logic signed [ROTATION_BITS-1:0] rotation_total;
    logic signed [ROTATION_BITS-1:0] rotation_step;
    logic [1:0]             quadrant;
    logic [1:0]             quadrant_last;
    logic [1:0]             quadrant_change;
    logic                   null_crossing;

    // start-up search
    logic [3:0]            band_bit;
    logic [4:0]            search_step;
    logic [COUNT_BITS-1:0] count_low;
    logic                  end_retried;
    logic [3:0]            previous_band;
    logic [6:0]            previous_dac;
    logic                  previous_searched;
    logic [1:0]            inject_retries;
    logic                  align_nudged;
    logic [6:0]            align_code;
    logic [6:0]            fine_code;
    logic                  near_null;
    logic [1:0]            failures;
    logic [1:0]            track_restarts;

    // start code from the two FINE counts
    logic                  fast_at_low;
    logic [COUNT_BITS-1:0] offset_counts;
    logic [15:0]           divide_numerator;
    logic [COUNT_BITS-1:0] divide_divisor;
    logic [COUNT_BITS:0]   divide_remainder;
    logic [COUNT_BITS:0]   divide_shifted;
    logic [15:0]           divide_quotient;
    logic [4:0]            divide_count;
    logic                  divide_negative;
    logic [6:0]            interpolated_code;
    logic [6:0]            fine_base;
    logic [14:0]           slope_ratio;
    logic [4:0]            first_step;
    logic [4:0]            recount_step;

    // FINE result
    logic [6:0] search_next;
    logic       half_next;
    logic       end_next;
    logic       half_step;
    logic [6:0] half_base;
    logic [6:0] margin_now;
    logic [6:0] margin_previous;
    logic       at_low_end;
    logic       at_high_end;
    logic       start_low_end;
    logic       start_high_end;
    logic       start_end;

    // TRACK windows
    logic [6:0] late_count;
    logic [6:0] late_total;
    logic       balanced;
    logic       on_frequency;
    logic       on_rail;
    logic       rail_window;
    logic       rail_total;
    logic       window_good;
    logic [1:0] bad_windows;
    logic [4:0] unbalanced_windows;
    logic       slip;
    logic       slip_start;
    logic       slip_kick;
    logic       slip_event;
    logic       realign;
    logic       rot_window;
    logic       rot_window_total;
    logic       rot_low_window;
    logic       rot_low_total;
    logic [8:0] slip_age_recent;
    logic [8:0] slip_age_earlier;

    // relock wait
    logic [4:0]                      relock_count;
    logic [2:0]                      relock_nudges;
    logic signed [ROTATION_BITS-1:0] relock_rotation;
    logic signed [ROTATION_BITS-1:0] relock_total;
    logic                            relock_window_end;
    logic                            relock_nudge;
    logic                            relock_release;
    logic                            relock_resume;
    logic                            nudge_down;
    logic                            phase_nudge;
    logic                            phase_nudged;
    logic [ACC_BITS-1:0]             relock_base;
    logic [2:0]                      relocks;
    logic [2:0]                      good_run;

    // divider domain
    logic [DIVIDER_COUNT_BITS-1:0] divider_count;
    logic [DIVIDER_COUNT_BITS-1:0] divider_count_next;
    logic [DIVIDER_COUNT_BITS-1:0] divider_gray;
    logic [DIVIDER_COUNT_BITS-1:0] divider_gray_ref;
    logic [DIVIDER_COUNT_BITS-1:0] divider_count_ref;
    logic [DIVIDER_COUNT_BITS-1:0] divider_count_last;
    logic [DIVIDER_COUNT_BITS-1:0] divider_step;

    // loss of reference
    logic [2:0] reference_count;
    logic [2:0] reference_gray;
    logic [2:0] reference_gray_div;
    logic [2:0] reference_gray_seen;
    logic [3:0] silent_count;
    logic       reference_moved;
    logic       silent;
    logic       lor_div;
    logic       lor_ref;
    logic       lor_ref_last;
    logic       lor_parity_div;
    logic       lor_parity_ref;
    logic       lor_ack_ref;
    logic       lor_ack_div;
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
            gain            <= GAIN_BITS'(GAIN_RESET);
            preset_range    <= 2'd2;
            preset_band     <= 4'd8;
            preset_dac      <= 7'd64;
            preset_override <= 1'b0;
            error_flag      <= 1'b0;
        end else if (bus_we) begin
            case (bus_addr)
                ADDR_N: begin
                    if (n_valid)
                        divide_ratio <= bus_wdata[4:0];
                    else
                        error_flag <= 1'b1;
                end
                ADDR_MODE:     mode_fll <= bus_wdata[0];
                ADDR_STRENGTH: strength <= bus_wdata[2:0];
                ADDR_GAIN:     gain <= (bus_wdata > 16'(GAIN_MAX)) ? GAIN_BITS'(GAIN_MAX) : bus_wdata[GAIN_BITS-1:0];
                ADDR_PRESET: begin
                    preset_band     <= bus_wdata[3:0];
                    preset_dac      <= bus_wdata[10:4];
                    preset_range    <= bus_wdata[12:11];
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

    // register reads
    logic [31:0] accumulator_word;
    logic [15:0] accumulator_low;
    logic [15:0] accumulator_high;

    assign accumulator_word = 32'(accumulator);
    assign accumulator_low  = accumulator_word[15:0];
    assign accumulator_high = accumulator_word[31:16];

    always_comb begin
        case (bus_addr)
            ADDR_N:        bus_rdata = {11'd0, divide_ratio};
            ADDR_MODE:     bus_rdata = {15'd0, mode_fll};
            ADDR_STRENGTH: bus_rdata = {13'd0, strength};
            ADDR_GAIN:     bus_rdata = 16'(gain);
            ADDR_PRESET:   bus_rdata = {preset_override, 2'd0, preset_range, preset_dac, preset_band};
            // lock after the lor gate, as on the pin
            ADDR_STATUS:   bus_rdata = {band_code, 2'd0, range_value, error_flag, cal_fail_flag, lor_ref, lock,
                                        current_state};
            ADDR_DAC:      bus_rdata = {9'd0, dac_code};
            ADDR_ACC_LOW:  bus_rdata = accumulator_low;
            ADDR_ACC_HIGH: bus_rdata = accumulator_high;
            ADDR_COUNT:    bus_rdata = 16'(last_count);
            default:       bus_rdata = 16'h0000;
        endcase
    end

    // accumulator step
    // The accumulator saturates at 127.0 rather than 127 + 255/256, so the dither never carries past the top code.
    assign accumulator_up   = {1'b0, accumulator} + (ACC_BITS + 1)'(gain);
    assign accumulator_down = (accumulator < ACC_BITS'(gain)) ? '0 : accumulator - ACC_BITS'(gain);
    assign accumulator_step = !bb ? accumulator_down
                            : (accumulator_up > {1'b0, ACC_MAX}) ? ACC_MAX : accumulator_up[ACC_BITS-1:0];

    // A slip past the early edge of rot shows bb = 0 and one past the late edge bb = 1, so the slip's first
    // cycle in an unstrapped TRACK moves the accumulator one LSB the way bb already points. The accumulator then
    // holds until injection is back on, apart from the relock wait's half-LSB nudges.
    assign slip_kick = slip_start && current_state == TRACK && !strap_track && !realign;

    always_comb begin
        if (current_state == TRACK && realign && relock_nudge && nudge_down)
            accumulator_next = (accumulator < ACC_HALF) ? '0 : accumulator - ACC_HALF;
        else if (current_state == TRACK && realign && relock_nudge)
            accumulator_next = (accumulator > ACC_MAX - ACC_HALF) ? ACC_MAX : accumulator + ACC_HALF;
        else if (current_state == TRACK && realign && relock_resume)
            accumulator_next = relock_base;
        else if (current_state == TRACK && realign)
            accumulator_next = accumulator;
        else if (!slip_kick)
            accumulator_next = accumulator_step;
        else if (bb)
            accumulator_next = (accumulator_step > ACC_MAX - ACC_LSB) ? ACC_MAX : accumulator_step + ACC_LSB;
        else
            accumulator_next = (accumulator_step < ACC_LSB) ? '0 : accumulator_step - ACC_LSB;
    end

    assign accumulator_code = accumulator_next[ACC_BITS-1:FRACTION_BITS];

    // first-order sigma-delta
    assign residue_sum = {1'b0, residue} + {1'b0, accumulator_next[FRACTION_BITS-1:0]};

    // divider periods in the reference domain
    // A divider edge that lands in the synchroniser's aperture resolves either way, so a 64-cycle window on N
    // reads 63 to 65. Neighbouring harmonics read 61 or 62 and 66 or 67 at N = 28, and further out at smaller N.
    function automatic logic [DIVIDER_COUNT_BITS-1:0] gray_to_binary(input logic [DIVIDER_COUNT_BITS-1:0] gray);
        logic [DIVIDER_COUNT_BITS-1:0] binary;
        binary = gray;
        for (int shift = 1; shift < DIVIDER_COUNT_BITS; shift++)
            binary = binary ^ (gray >> shift);
        return binary;
    endfunction

    assign divider_count_ref = gray_to_binary(divider_gray_ref);
    assign divider_step      = divider_count_ref - divider_count_last;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            divider_count_last <= '0;
        else
            divider_count_last <= divider_count_ref;
    end

    // window sums
    assign edge_sum   = {1'b0, edge_count} + (COUNT_BITS + 1)'(divider_step);
    assign edge_total = edge_sum[COUNT_BITS] ? '1 : edge_sum[COUNT_BITS-1:0];

    // rotation of (bb, rot) with injection off
    // The pair steps through 00, 10, 11, 01 as the ring's phase at the sample advances, so a fast ring counts up
    // and a slow one down. A jump of two quadrants has no sign and counts as nothing.
    assign quadrant        = {rot, bb ^ rot};
    assign quadrant_change = quadrant - quadrant_last;
    assign null_crossing   = quadrant[1] && quadrant_last[1] && (quadrant[0] != quadrant_last[0]);
    assign near_null       = (quadrant == 2'd3) || null_crossing;
    assign rotation_step   = (quadrant_change == 2'd1) ? ROTATION_BITS'(1)
                           : (quadrant_change == 2'd3) ? -ROTATION_BITS'(1) : '0;
    assign rotation_total  = rotation_sum + rotation_step;

    always_comb begin
        case (current_state)
            BAND:    window_last_index = 8'((step == STEP_RANGE ? RANGE_WINDOW : BAND_WINDOW) - 1);
            FINE:    window_last_index = (step == STEP_ROTATE && half_step) ? 8'(HALF_WINDOW - 1)
                                       : (step == STEP_ROTATE) ? 8'(ROTATION_WINDOW - 1)
                                       : (step == STEP_RECOUNT) ? 8'(RECOUNT_WINDOW - 1) : 8'(FINE_WINDOW - 1);
            INJECT:  window_last_index = (step == STEP_CAPTURE) ? 8'(CAPTURE_WINDOW - 1)
                                       : (step == STEP_ALIGN && align_nudged) ? 8'(NUDGED_WINDOW - 1)
                                       : (step == STEP_ALIGN) ? 8'(ALIGN_WINDOW - 1) : 8'(INJECT_WINDOW - 1);
            TRACK:   window_last_index = 8'(LOCK_WINDOW - 1);
            FLL:     window_last_index = 8'(FLL_WINDOW - 1);
            default: window_last_index = 8'd0;
        endcase
    end

    assign window_last = (settle_count == '0) && (window_count == window_last_index);

    // FINE start code
    // The two counts at DAC 32 and 96 give the divider edges per 64 codes, and the target of 256 edges is
    // interpolated from them by a serial divide. The recount after a band step is half as long, so its offset
    // is scaled by 128 rather than 64.
    assign fast_at_low   = (edge_total > COUNT_BITS'(RECOUNT_WINDOW));
    assign offset_counts = fast_at_low ? edge_total - COUNT_BITS'(RECOUNT_WINDOW)
                                       : COUNT_BITS'(RECOUNT_WINDOW) - edge_total;
    assign divide_shifted = {divide_remainder[COUNT_BITS-1:0], divide_numerator[15]};

    always_comb begin
        if (divide_negative)
            interpolated_code = (divide_quotient > 16'(fine_base)) ? 7'd0 : fine_base - 7'(divide_quotient);
        else
            interpolated_code = (divide_quotient > 16'(7'd127 - fine_base)) ? 7'd127
                              : fine_base + 7'(divide_quotient);
    end

    // first rotation step
    // A ring more than 1/(2N) off the target turns the rotation backwards, so the search starts with the
    // largest of 8, 4, 2 and 1 codes that stays within 1/(4N), from the measured edges per 64 codes:
    // step x slope x N <= 64 x 256 / 4. At 0.085% a code and N = 24 this is 8, and at 0.12% a code and N = 28
    // it is 4. The slope is kept through a band step, so the second search obeys the same bound.
    assign slope_ratio = 15'(divide_divisor) * 15'(divide_ratio);

    always_comb begin
        if ({slope_ratio, 3'd0} <= 18'(STEP_LIMIT))
            first_step = 5'd8;
        else if ({slope_ratio, 2'd0} <= 17'(STEP_LIMIT))
            first_step = 5'd4;
        else if ({slope_ratio, 1'd0} <= 16'(STEP_LIMIT))
            first_step = 5'd2;
        else
            first_step = 5'd1;
    end

    // A recount of 128 cycles puts the start within one count, 128 / slope codes, so the second search needs only
    // the smallest first step whose reach of 2 x step - 1 codes covers that.
    always_comb begin
        if (16'(divide_divisor) * 16'd3 >= 16'(RECOUNT_WINDOW))
            recount_step = 5'd2;
        else if (16'(divide_divisor) * 16'd7 >= 16'(RECOUNT_WINDOW))
            recount_step = 5'd4;
        else
            recount_step = 5'd8;
    end

    // wait before a rotation window, tau x (ln(codes moved) + 1) with the move rounded up to a power of two
    function automatic logic [SETTLE_BITS-1:0] settle_after(input logic [6:0] from_code, input logic [6:0] to_code);
        logic [6:0] moved;
        moved = (to_code > from_code) ? to_code - from_code : from_code - to_code;
        if (moved == 7'd0)
            return '0;
        else if (moved <= 7'd1)
            return SETTLE_BITS'(SETTLE_TAU);
        else if (moved <= 7'd2)
            return SETTLE_BITS'((SETTLE_TAU * 169) / 100);
        else if (moved <= 7'd4)
            return SETTLE_BITS'((SETTLE_TAU * 239) / 100);
        else if (moved <= 7'd8)
            return SETTLE_BITS'((SETTLE_TAU * 308) / 100);
        else if (moved <= 7'd16)
            return SETTLE_BITS'((SETTLE_TAU * 377) / 100);
        else if (moved <= 7'd32)
            return SETTLE_BITS'((SETTLE_TAU * 447) / 100);
        else if (moved <= 7'd64)
            return SETTLE_BITS'((SETTLE_TAU * 516) / 100);
        else
            return SETTLE_BITS'(SETTLE_LONGEST);
    endfunction

    // rotation search step, clamped to the DAC
    // After the step of one code a decision tells which side of the code the target lies, and a last decision at
    // the half code on that side picks the nearer code. The DAC alternates between the two codes every cycle for
    // that, and the ring's settling averages them. A ring that shows no rotation at the whole code stays there. The
    // injection holds little more than half an LSB of drift at ff (2.7 ps early and 3.0 ps late a cycle against
    // 4.7 ps an LSB), so the search must end on the nearer code, and the half-code decision takes 128 cycles
    // because 32 see no rotation within a third of an LSB.
    always_comb begin
        if (search_step == 5'd0 && half_step)
            search_next = (rotation_total < 0) ? half_base + 7'd1 : half_base;
        else if (search_step == 5'd0)
            search_next = dac_code;
        else if (rotation_total > 0)
            search_next = (dac_code < 7'(search_step)) ? 7'd0 : dac_code - 7'(search_step);
        else if (rotation_total < 0)
            search_next = (dac_code > 7'd127 - 7'(search_step)) ? 7'd127 : dac_code + 7'(search_step);
        else
            search_next = dac_code;
    end

    // A code at a DAC end goes to the next band without the half-code decision.
    assign at_low_end      = (search_next < END_MARGIN);
    assign at_high_end     = (search_next > 7'd127 - END_MARGIN);
    assign end_next        = (at_low_end && band_code != 4'd15 || at_high_end && band_code != 4'd0) && !end_retried;
    assign half_next       = (search_step == 5'd0) && !half_step && !end_next
                             && (rotation_total > 0 && dac_code != 7'd0 || rotation_total < 0 && dac_code != 7'd127);
    assign start_low_end   = (interpolated_code < END_MARGIN);
    assign start_high_end  = (interpolated_code > 7'd127 - END_MARGIN);
    assign start_end       = (start_low_end && band_code != 4'd15 || start_high_end && band_code != 4'd0) && !end_retried;
    assign margin_now      = (search_next < 7'd64) ? search_next : 7'd127 - search_next;
    assign margin_previous = (previous_dac < 7'd64) ? previous_dac : 7'd127 - previous_dac;

    // TRACK window
    // A slip is counted on its first cycle, and a window with rot low throughout counts as one more, so a ring
    // held away from the lower crossing still restarts.
    assign slip             = !rot;
    assign slip_start       = slip && quadrant_last[1];
    assign rot_window_total = rot_window && rot;
    assign rot_low_total    = rot_low_window && slip && !realign;
    assign slip_event       = slip_start && !realign || window_last && rot_low_total;

    // relock wait
    // With injection off the ring rotates, so a fall of rot is no slip and a window with rot low is no slip
    // either. After each quiet window the accumulator moves half an LSB toward the null. A window that showed
    // the ring rotating moves it against the rotation, and that nudge is kept, because it corrects the
    // frequency. A window with no rotation finds the ring within a few hundredths of an LSB, so its nudge goes
    // the shorter way round to the null as bb shows (down while early), and every later window does the same.
    // Those nudges only bring the phase into view, so the accumulator goes back to the kept value when
    // injection returns. Injection returns only as the pair shows the null crossed, not on entry to the early
    // sixth as in INJECT, because a slow ring enters that sixth at its early edge, where the pulse can push it on
    // to the second stable point and slip it the wrong way. The wait is bounded like INJECT's alignment: after
    // the last nudge's window injection comes back on anyway.
    assign relock_total      = relock_rotation + rotation_step;
    assign relock_window_end = realign && !null_crossing && (relock_count == 5'(RELOCK_WINDOW - 1));
    assign relock_nudge      = relock_window_end && (relock_nudges != 3'(RELOCK_NUDGES));
    assign relock_release    = relock_window_end && (relock_nudges == 3'(RELOCK_NUDGES));
    assign relock_resume     = realign && (null_crossing || relock_release);
    assign phase_nudge       = phase_nudged || (relock_total == 0);
    assign nudge_down        = phase_nudge ? !bb : (relock_total > 0);
    assign late_total       = late_count + 7'(bb);
    assign balanced         = (late_total >= 7'(BALANCE_LOW)) && (late_total <= 7'(BALANCE_HIGH));
    assign on_frequency     = (edge_total >= COUNT_BITS'(PERIODS_LOW)) && (edge_total <= COUNT_BITS'(PERIODS_HIGH));
    assign on_rail          = (accumulator_code == 7'd0) || (accumulator_code == 7'd127);
    assign rail_total       = rail_window && on_rail;
    assign window_good      = balanced && on_frequency && !rail_total && rot_window_total;

    function automatic logic [8:0] age_step(input logic [8:0] age);
        return (age >= 9'(SLIP_SPAN)) ? 9'(SLIP_SPAN) : age + 9'd1;
    endfunction

    // sequencer
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            current_state      <= RESET;
            step               <= '0;
            accumulator        <= {7'd64, FRACTION_BITS'(0)};
            residue            <= '0;
            range_value        <= 2'd2;
            band_code          <= 4'd8;
            dac_code           <= 7'd64;
            inject_flag        <= 1'b0;
            lock_flag          <= 1'b0;
            cal_fail_flag      <= 1'b0;
            settle_count       <= '0;
            window_count       <= '0;
            edge_count         <= '0;
            last_count         <= '0;
            rotation_sum       <= '0;
            quadrant_last      <= '0;
            band_bit           <= '0;
            search_step        <= '0;
            half_step          <= 1'b0;
            half_base          <= '0;
            count_low          <= '0;
            end_retried        <= 1'b0;
            previous_band      <= '0;
            previous_dac       <= '0;
            previous_searched  <= 1'b0;
            inject_retries     <= '0;
            align_nudged       <= 1'b0;
            align_code         <= '0;
            fine_code          <= '0;
            failures           <= '0;
            track_restarts     <= '0;
            divide_numerator   <= '0;
            divide_divisor     <= '0;
            divide_remainder   <= '0;
            divide_quotient    <= '0;
            divide_count       <= '0;
            divide_negative    <= 1'b0;
            fine_base          <= FINE_LOW_DAC;
            late_count         <= '0;
            rail_window        <= 1'b1;
            rot_window         <= 1'b1;
            rot_low_window     <= 1'b1;
            slip_age_recent    <= 9'(SLIP_SPAN);
            slip_age_earlier   <= 9'(SLIP_SPAN);
            realign            <= 1'b0;
            relock_count       <= '0;
            relock_nudges      <= '0;
            relock_rotation    <= '0;
            phase_nudged       <= 1'b0;
            relock_base        <= '0;
            relocks            <= '0;
            good_run           <= '0;
            bad_windows        <= '0;
            unbalanced_windows <= '0;
        end else if (restart) begin
            current_state <= RESET;
            inject_flag   <= 1'b0;
            lock_flag     <= 1'b0;
        end else if (lor_ref) begin
            // Hold every code with injection off until the divider domain has seen the reference return.
            inject_flag    <= 1'b0;
            lock_flag      <= 1'b0;
            window_count   <= '0;
            edge_count     <= '0;
            late_count     <= '0;
            rail_window    <= 1'b1;
            rot_window     <= 1'b1;
            rot_low_window <= 1'b1;
        end else if (reference_back && !(strap_track && current_state == TRACK) && current_state != RESET
                     && current_state != FAIL) begin
            // FAIL stays put. Its cause was found with the reference running, so a dropout does not cure it, and
            // cal_fail must last until the host has read it and written a restart.
            current_state  <= BAND;
            step           <= STEP_RANGE;
            range_value    <= 2'd2;
            band_code      <= 4'd8;
            dac_code       <= 7'd64;
            settle_count   <= SETTLE_BITS'(SETTLE_RANGE);
            failures       <= '0;
            track_restarts <= '0;
        end else begin
            quadrant_last <= quadrant;

            // window bookkeeping
            if (settle_count != '0) begin
                settle_count <= settle_count - 1'b1;
                window_count <= '0;
                edge_count   <= '0;
                rotation_sum <= '0;
            end else if (window_last) begin
                window_count <= '0;
                edge_count   <= '0;
                rotation_sum <= '0;
                last_count   <= edge_total;
            end else begin
                window_count <= window_count + 8'd1;
                edge_count   <= edge_total;
                rotation_sum <= rotation_total;
            end

            case (current_state)
                // Straps are static pins, so they are read here without a synchroniser.
                RESET: begin
                    residue            <= '0;
                    lock_flag          <= 1'b0;
                    cal_fail_flag      <= 1'b0;
                    failures           <= '0;
                    track_restarts     <= '0;
                    late_count         <= '0;
                    rail_window        <= 1'b1;
                    rot_window         <= 1'b1;
                    rot_low_window     <= 1'b1;
                    slip_age_recent    <= 9'(SLIP_SPAN);
                    slip_age_earlier   <= 9'(SLIP_SPAN);
                    realign            <= 1'b0;
                    relocks            <= '0;
                    good_run           <= '0;
                    bad_windows        <= '0;
                    unbalanced_windows <= '0;
                    window_count       <= '0;
                    edge_count         <= '0;
                    if (strap_track) begin
                        accumulator   <= {strap_dac, strap_fraction};
                        range_value   <= strap_range;
                        band_code     <= strap_band;
                        dac_code      <= strap_dac;
                        inject_flag   <= 1'b1;
                        settle_count  <= '0;
                        current_state <= TRACK;
                    end else begin
                        range_value   <= 2'd2;
                        band_code     <= 4'd8;
                        dac_code      <= 7'd64;
                        inject_flag   <= 1'b0;
                        settle_count  <= SETTLE_BITS'(SETTLE_RANGE);
                        step          <= STEP_RANGE;
                        current_state <= BAND;
                    end
                end

                // range from one count, then four binary decisions on the band
                BAND: begin
                    inject_flag <= 1'b0;
                    end_retried <= 1'b0;
                    if (window_last) begin
                        if (step == STEP_RANGE) begin
                            if (edge_total > COUNT_BITS'(RANGE_LIMIT_0))
                                range_value <= 2'd0;
                            else if (edge_total > COUNT_BITS'(RANGE_LIMIT_1))
                                range_value <= 2'd1;
                            else if (edge_total >= COUNT_BITS'(RANGE_LIMIT_3))
                                range_value <= 2'd2;
                            else
                                range_value <= 2'd3;
                            band_code    <= 4'b1000;
                            band_bit     <= 4'b1000;
                            dac_code     <= BAND_DAC;
                            settle_count <= SETTLE_BITS'(SETTLE_RANGE);
                            step         <= STEP_SEARCH;
                        end else begin
                            // a fast ring keeps the trial bit, since higher band codes are slower
                            if (edge_total <= COUNT_BITS'(BAND_WINDOW))
                                band_code <= (band_code & ~band_bit) | (band_bit >> 1);
                            else
                                band_code <= band_code | (band_bit >> 1);
                            band_bit     <= band_bit >> 1;
                            settle_count <= SETTLE_BITS'(SETTLE_COUNT);
                            if (band_bit == 4'b0001) begin
                                dac_code      <= FINE_LOW_DAC;
                                fine_base     <= FINE_LOW_DAC;
                                step          <= STEP_LOW;
                                current_state <= FINE;
                            end
                        end
                    end
                end

                // two counts, the interpolated start, then the rotation search
                FINE: begin
                    inject_flag <= 1'b0;
                    case (step)
                        STEP_LOW: begin
                            if (window_last) begin
                                count_low    <= edge_total;
                                dac_code     <= FINE_LOW_DAC + 7'd64;
                                settle_count <= SETTLE_BITS'(SETTLE_COUNT);
                                step         <= STEP_HIGH;
                            end
                        end

                        STEP_HIGH: begin
                            if (window_last) begin
                                divide_negative  <= (count_low > COUNT_BITS'(FINE_WINDOW));
                                divide_numerator <= 16'((count_low > COUNT_BITS'(FINE_WINDOW))
                                                        ? count_low - COUNT_BITS'(FINE_WINDOW)
                                                        : COUNT_BITS'(FINE_WINDOW) - count_low) << 6;
                                divide_divisor   <= edge_total - count_low;
                                divide_remainder <= '0;
                                divide_quotient  <= '0;
                                divide_count     <= 5'd16;
                                step             <= STEP_DIVIDE;
                                // a ring that does not speed up with the code gets the middle code
                                if (edge_total <= count_low) begin
                                    divide_divisor <= '0;
                                    dac_code       <= 7'd64;
                                    search_step    <= 5'd8;
                                    half_step      <= 1'b0;
                                    settle_count   <= settle_after(dac_code, 7'd64);
                                    step           <= STEP_ROTATE;
                                end
                            end
                        end

                        STEP_DIVIDE: begin
                            if (divide_count != 5'd0) begin
                                if (divide_shifted >= {1'b0, divide_divisor}) begin
                                    divide_remainder <= divide_shifted - {1'b0, divide_divisor};
                                    divide_quotient  <= {divide_quotient[14:0], 1'b1};
                                end else begin
                                    divide_remainder <= divide_shifted;
                                    divide_quotient  <= {divide_quotient[14:0], 1'b0};
                                end
                                divide_numerator <= divide_numerator << 1;
                                divide_count     <= divide_count - 5'd1;
                            end else if (start_end) begin
                                // A start inside the end margin would only walk there, so the band steps now.
                                end_retried       <= 1'b1;
                                previous_band     <= band_code;
                                previous_dac      <= interpolated_code;
                                previous_searched <= 1'b0;
                                settle_count      <= SETTLE_BITS'(SETTLE_COUNT);
                                step              <= STEP_RECOUNT;
                                if (start_low_end) begin
                                    band_code <= band_code + 4'd1;
                                    dac_code  <= 7'(interpolated_code + 7'(BAND_STEP_CODES));
                                end else begin
                                    band_code <= band_code - 4'd1;
                                    dac_code  <= 7'(interpolated_code - 7'(BAND_STEP_CODES));
                                end
                            end else begin
                                dac_code     <= interpolated_code;
                                search_step  <= (recount_step < first_step) ? recount_step : first_step;
                                half_step    <= 1'b0;
                                settle_count <= settle_after(dac_code, interpolated_code);
                                step         <= STEP_ROTATE;
                            end
                        end

                        STEP_ROTATE: begin
                            if (half_step)
                                dac_code <= (dac_code == half_base) ? half_base + 7'd1 : half_base;

                            if (window_last) begin
                                settle_count <= settle_after(dac_code, search_next);
                                if (search_step != 5'd0) begin
                                    dac_code    <= search_next;
                                    search_step <= search_step >> 1;
                                end else if (half_next) begin
                                    half_step    <= 1'b1;
                                    half_base    <= (rotation_total > 0) ? dac_code - 7'd1 : dac_code;
                                    dac_code     <= (rotation_total > 0) ? dac_code - 7'd1 : dac_code + 7'd1;
                                    settle_count <= SETTLE_BITS'(SETTLE_TAU);
                                end else if (end_next) begin
                                    // DAC end: search the next band from the overlap codes
                                    half_step         <= 1'b0;
                                    end_retried       <= 1'b1;
                                    settle_count      <= SETTLE_BITS'(SETTLE_COUNT);
                                    previous_band     <= band_code;
                                    previous_dac      <= search_next;
                                    previous_searched <= 1'b1;
                                    step              <= STEP_RECOUNT;
                                    if (at_low_end) begin
                                        band_code <= band_code + 4'd1;
                                        dac_code  <= 7'(search_next + 7'(BAND_STEP_CODES));
                                    end else begin
                                        band_code <= band_code - 4'd1;
                                        dac_code  <= 7'(search_next - 7'(BAND_STEP_CODES));
                                    end
                                end else begin
                                    // Keep whichever result has more room on the DAC. An interpolated start that
                                    // stepped the band is never taken back, because it was not searched.
                                    half_step <= 1'b0;
                                    if (end_retried && previous_searched && (at_low_end || at_high_end)
                                        && margin_previous > margin_now) begin
                                        band_code    <= previous_band;
                                        dac_code     <= previous_dac;
                                        settle_count <= SETTLE_BITS'(SETTLE_COUNT);
                                    end else begin
                                        dac_code <= search_next;
                                    end
                                    step <= STEP_FINAL;
                                end
                            end
                        end

                        // one count in the new band, interpolated with the slope already measured
                        STEP_RECOUNT: begin
                            if (window_last && divide_divisor == '0) begin
                                search_step  <= 5'd8;
                                half_step    <= 1'b0;
                                step         <= STEP_ROTATE;
                            end else if (window_last) begin
                                fine_base        <= dac_code;
                                divide_negative  <= fast_at_low;
                                divide_numerator <= (offset_counts > COUNT_BITS'(511)) ? 16'hff80
                                                                                      : 16'(offset_counts) << 7;
                                divide_remainder <= '0;
                                divide_quotient  <= '0;
                                divide_count     <= 5'd16;
                                step             <= STEP_DIVIDE;
                            end
                        end

                        default: begin
                            if (settle_count == '0) begin
                                step           <= STEP_ALIGN;
                                window_count   <= '0;
                                edge_count     <= '0;
                                inject_retries <= '0;
                                align_nudged   <= 1'b0;
                                fine_code      <= dac_code;
                                if (mode_fll)
                                    current_state <= FLL;
                                else
                                    current_state <= INJECT;
                            end
                        end
                    endcase
                end

                // injection on at the lower crossing, a capture wait, then 64 cycles with rot = 1 and the divider
                // on N, tracking as in TRACK so that the window can also be the first lock window
                INJECT: begin
                    case (step)
                        // The phase transfer has a second stable point early of the lower crossing, where rot = 0,
                        // and a ring within a code of the target drifts too little for a release to leave it. So
                        // injection starts only once the pair shows the ring in the sixth of a period just early of
                        // the null (rot = 1, bb = 0) or crossing the null, which puts the first pulse inside the
                        // lower crossing's pull-in range. A ring that shows neither in a window is moved one code
                        // further from FINE's code (slower at FINE's code itself), so that it drifts into view, and
                        // gets its code back as injection starts. A nudge back toward FINE's code would put a
                        // retry's ring near the target again, where it drifts slowest. After a second, longer window
                        // injection starts anyway and the capture window judges it. A retry looks only after its
                        // settling wait, since the ring is still at the code that slipped.
                        STEP_ALIGN: begin
                            inject_flag <= 1'b0;
                            if (settle_count == '0 && (near_null || window_last && align_nudged)) begin
                                inject_flag  <= 1'b1;
                                window_count <= '0;
                                edge_count   <= '0;
                                residue      <= '0;
                                step         <= STEP_CAPTURE;
                                if (align_nudged) begin
                                    dac_code    <= align_code;
                                    accumulator <= {align_code, FRACTION_BITS'(0)};
                                end else begin
                                    accumulator <= {dac_code, FRACTION_BITS'(0)};
                                end
                            end else if (window_last) begin
                                align_nudged <= 1'b1;
                                align_code   <= dac_code;
                                if (dac_code > fine_code)
                                    dac_code <= (dac_code == 7'd127) ? 7'd126 : dac_code + 7'd1;
                                else
                                    dac_code <= (dac_code == 7'd0) ? 7'd1 : dac_code - 7'd1;
                            end
                        end

                        // Tracking starts with injection, so that a code a fraction of an LSB off has been taken up
                        // before the check window counts its decisions.
                        STEP_CAPTURE: begin
                            inject_flag <= 1'b1;
                            accumulator <= accumulator_next;
                            residue     <= residue_sum[FRACTION_BITS-1:0];
                            dac_code    <= accumulator_code + 7'(residue_sum[FRACTION_BITS]);
                            if (window_last) begin
                                late_count     <= '0;
                                rail_window    <= 1'b1;
                                rot_window     <= 1'b1;
                                rot_low_window <= 1'b1;
                                step           <= STEP_WINDOW;
                            end
                        end

                        STEP_WINDOW: begin
                            if (slip) begin
                                // A slip past the late edge of rot shows bb = 1 and one past the early edge bb = 0.
                                // FINE's code is the nearer one, but the phase transfer can hold less than half an
                                // LSB on one side (1.95 ps late against 3.9 ps an LSB on the tt fit), so each of
                                // the three retries aligns again one code from FINE's toward the target.
                                window_count <= '0;
                                edge_count   <= '0;
                                inject_flag  <= 1'b0;
                                if (inject_retries != 2'(INJECT_RETRIES)) begin
                                    inject_retries <= inject_retries + 2'd1;
                                    align_nudged   <= 1'b0;
                                    settle_count   <= SETTLE_BITS'(SETTLE_TAU);
                                    step           <= STEP_ALIGN;
                                    if (bb)
                                        dac_code <= (fine_code == 7'd127) ? 7'd127 : fine_code + 7'd1;
                                    else
                                        dac_code <= (fine_code == 7'd0) ? 7'd0 : fine_code - 7'd1;
                                end else if (failures != 2'd0) begin
                                    cal_fail_flag <= 1'b1;
                                    current_state <= FAIL;
                                end else begin
                                    failures      <= failures + 2'd1;
                                    settle_count  <= SETTLE_BITS'(SETTLE_RANGE);
                                    range_value   <= 2'd2;
                                    band_code     <= 4'd8;
                                    dac_code      <= 7'd64;
                                    step          <= STEP_RANGE;
                                    current_state <= BAND;
                                end
                            end else begin
                                accumulator <= accumulator_next;
                                residue     <= residue_sum[FRACTION_BITS-1:0];
                                dac_code    <= accumulator_code + 7'(residue_sum[FRACTION_BITS]);
                                late_count  <= window_last ? '0 : late_total;
                                rail_window <= window_last ? 1'b1 : rail_total;
                                if (window_last) begin
                                    if (on_frequency) begin
                                        lock_flag          <= window_good;
                                        bad_windows        <= '0;
                                        unbalanced_windows <= balanced ? 5'd0 : 5'd1;
                                        rot_window         <= 1'b1;
                                        rot_low_window     <= 1'b1;
                                        slip_age_recent    <= 9'(SLIP_SPAN);
                                        slip_age_earlier   <= 9'(SLIP_SPAN);
                                        realign            <= 1'b0;
                                        relocks            <= '0;
                                        good_run           <= '0;
                                        current_state      <= TRACK;
                                    end else if (failures != 2'd0) begin
                                        inject_flag   <= 1'b0;
                                        cal_fail_flag <= 1'b1;
                                        current_state <= FAIL;
                                    end else begin
                                        inject_flag   <= 1'b0;
                                        failures      <= failures + 2'd1;
                                        settle_count  <= SETTLE_BITS'(SETTLE_RANGE);
                                        range_value   <= 2'd2;
                                        band_code     <= 4'd8;
                                        dac_code      <= 7'd64;
                                        step          <= STEP_RANGE;
                                        current_state <= BAND;
                                    end
                                end
                            end
                        end

                        default: begin
                            inject_flag <= 1'b0;
                            step        <= STEP_ALIGN;
                        end
                    endcase
                end

                // A slip drops lock at once and moves the accumulator one LSB toward it, and tracking goes on.
                // Injection and the accumulator then wait until the pair shows the ring near the null, as in
                // INJECT's alignment, because a slipping ring can be held at the second stable point (rot = 0),
                // where the decisions would walk the accumulator the wrong way. The window runs on through a slip
                // and is judged at its end. In a strapped TRACK a slip only drops lock, so that the transistor
                // deck and the model's strapped step runs see the tracking loop alone.
                TRACK: begin
                    accumulator <= accumulator_next;
                    residue     <= residue_sum[FRACTION_BITS-1:0];
                    dac_code    <= accumulator_code + 7'(residue_sum[FRACTION_BITS]);

                    if (slip_kick) begin
                        realign         <= 1'b1;
                        inject_flag     <= 1'b0;
                        relock_count    <= '0;
                        relock_nudges   <= '0;
                        relock_rotation <= '0;
                        phase_nudged    <= 1'b0;
                        relock_base     <= accumulator_next;
                        if (relocks != 3'(RELOCK_LIMIT))
                            relocks <= relocks + 3'd1;
                    end else if (realign && !relock_resume) begin
                        inject_flag <= 1'b0;
                        if (relock_window_end) begin
                            relock_count    <= '0;
                            relock_nudges   <= relock_nudges + 3'd1;
                            relock_rotation <= '0;
                            phase_nudged    <= phase_nudge;
                            if (!phase_nudge)
                                relock_base <= accumulator_next;
                        end else begin
                            relock_count    <= relock_count + 5'd1;
                            relock_rotation <= relock_total;
                        end
                    end else begin
                        realign     <= 1'b0;
                        inject_flag <= 1'b1;
                    end

                    if (window_last) begin
                        late_count     <= '0;
                        rail_window    <= 1'b1;
                        rot_window     <= 1'b1;
                        rot_low_window <= 1'b1;
                    end else begin
                        late_count     <= late_total;
                        rail_window    <= rail_total;
                        rot_window     <= rot_window_total;
                        rot_low_window <= rot_low_total;
                    end

                    if (slip_event) begin
                        slip_age_recent  <= 9'd1;
                        slip_age_earlier <= age_step(slip_age_recent);
                    end else begin
                        slip_age_recent  <= age_step(slip_age_recent);
                        slip_age_earlier <= age_step(slip_age_earlier);
                    end

                    if (slip)
                        lock_flag <= 1'b0;
                    if (window_last) begin
                        // A ring that the pulse does not pull is held by the tracking loop alone for up to five
                        // good windows between slips on a fast-settling ring, so the relock, restart and failure
                        // counts clear only after eight good windows in a row.
                        if (window_good) begin
                            if (good_run == 3'(HELD_WINDOWS - 1)) begin
                                relocks        <= '0;
                                failures       <= '0;
                                track_restarts <= '0;
                            end else begin
                                good_run <= good_run + 3'd1;
                            end
                            lock_flag   <= 1'b1;
                            bad_windows <= '0;
                        end else begin
                            good_run <= '0;
                            if (bad_windows != 2'd0)
                                lock_flag <= 1'b0;
                            if (bad_windows != 2'd3)
                                bad_windows <= bad_windows + 2'd1;
                        end
                        if (balanced)
                            unbalanced_windows <= '0;
                        else if (unbalanced_windows != 5'(UNBALANCED_LIMIT))
                            unbalanced_windows <= unbalanced_windows + 5'd1;
                    end

                    // A strapped run stays in TRACK, because the transistor deck that uses straps is far shorter
                    // than a calibration.
                    if (!strap_track) begin
                        // A ring with a dead DAC inside the lock range would go round INJECT, TRACK and a rail for
                        // ever, so restarts with no good window between them are counted, and the third is a fail.
                        if (slip_event && slip_age_earlier < 9'(SLIP_SPAN)
                            || window_last && (!on_frequency || rail_total)) begin
                            lock_flag   <= 1'b0;
                            inject_flag <= 1'b0;
                            if (track_restarts == 2'(RESTART_LIMIT)) begin
                                cal_fail_flag <= 1'b1;
                                current_state <= FAIL;
                            end else begin
                                track_restarts <= track_restarts + 2'd1;
                                settle_count   <= SETTLE_BITS'(SETTLE_RANGE);
                                range_value    <= 2'd2;
                                band_code      <= 4'd8;
                                dac_code       <= 7'd64;
                                step           <= STEP_RANGE;
                                current_state  <= BAND;
                            end
                        end else if (window_last && !balanced && unbalanced_windows == 5'(UNBALANCED_LIMIT - 1)
                                     || slip_kick && relocks == 3'(RELOCK_LIMIT - 1)) begin
                            // A TRACK that never balances is a failed attempt, and so is one that slips for the
                            // sixth time without holding lock for eight windows, as a pulse that does not pull
                            // does.
                            lock_flag   <= 1'b0;
                            inject_flag <= 1'b0;
                            if (failures != 2'd0) begin
                                cal_fail_flag <= 1'b1;
                                current_state <= FAIL;
                            end else begin
                                failures      <= failures + 2'd1;
                                settle_count  <= SETTLE_BITS'(SETTLE_RANGE);
                                range_value   <= 2'd2;
                                band_code     <= 4'd8;
                                dac_code      <= 7'd64;
                                step          <= STEP_RANGE;
                                current_state <= BAND;
                            end
                        end
                    end
                end

                // Counter loop on the DAC with injection off. A window with the DAC at a rail or a count off N
                // restarts BAND, so that a ring which has drifted out of the DAC's reach never sits off
                // frequency, and such restarts are counted as in TRACK, so that a dead divider or a ring that no
                // code brings to N ends in FAIL.
                FLL: begin
                    inject_flag <= 1'b0;
                    if (window_last) begin
                        if (dac_code == 7'd0 || dac_code == 7'd127 || edge_total < COUNT_BITS'(FLL_WINDOW - 1)
                            || edge_total > COUNT_BITS'(FLL_WINDOW + 1)) begin
                            if (track_restarts == 2'(RESTART_LIMIT)) begin
                                cal_fail_flag <= 1'b1;
                                current_state <= FAIL;
                            end else begin
                                track_restarts <= track_restarts + 2'd1;
                                settle_count   <= SETTLE_BITS'(SETTLE_RANGE);
                                range_value    <= 2'd2;
                                band_code      <= 4'd8;
                                dac_code       <= 7'd64;
                                step           <= STEP_RANGE;
                                current_state  <= BAND;
                            end
                        end else if (edge_total == COUNT_BITS'(FLL_WINDOW + 1)) begin
                            dac_code     <= dac_code - 7'd1;
                            settle_count <= SETTLE_BITS'(SETTLE_COUNT);
                        end else if (edge_total == COUNT_BITS'(FLL_WINDOW - 1)) begin
                            dac_code     <= dac_code + 7'd1;
                            settle_count <= SETTLE_BITS'(SETTLE_COUNT);
                        end else begin
                            track_restarts <= '0;
                        end
                    end
                end

                // two failed attempts: injection stays off until a restart
                default: begin
                    inject_flag  <= 1'b0;
                    settle_count <= '0;
                    window_count <= '0;
                    edge_count   <= '0;
                end
            endcase

            // override wins over every state
            if (preset_override) begin
                accumulator <= {preset_dac, FRACTION_BITS'(0)};
                residue     <= '0;
                range_value <= preset_range;
                band_code   <= preset_band;
                dac_code    <= preset_dac;
            end
        end
    end

    // reference count for the divider domain
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            reference_count <= '0;
            reference_gray  <= '0;
        end else begin
            reference_count <= reference_count + 3'd1;
            reference_gray  <= (reference_count + 3'd1) ^ ((reference_count + 3'd1) >> 1);
        end
    end

    ilcm_sync #(.WIDTH(3)) sync_reference_gray (
        .clk(clk_div), .rst_n(rst_div_n), .d(reference_gray), .q(reference_gray_div)
    );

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
    // lor_div is set after eight silent divider periods and held until the reference domain has acknowledged it
    // and the reference is moving again. The reference domain turns injection off before it acknowledges, so
    // inj_en can only rise again from its own flop. A new flag flips lor_parity_div, and the acknowledge
    // returns the parity of the flag it answers. A second dropout a few cycles after the first, which may stop
    // the reference before its acknowledge has fallen, therefore never meets a stale acknowledge. A silence that
    // starts again before the flag has cleared keeps the flag and its parity, since the reference domain has held
    // injection and lock off since it saw the flag.
    assign reference_moved = (reference_gray_div != reference_gray_seen);
    assign silent          = (silent_count == 4'(SILENT_PERIODS));

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            reference_gray_seen <= '0;
            silent_count        <= '0;
            lor_div             <= 1'b0;
            lor_parity_div      <= 1'b0;
        end else begin
            reference_gray_seen <= reference_gray_div;
            if (reference_moved)
                silent_count <= '0;
            else if (!silent)
                silent_count <= silent_count + 4'd1;

            if (!reference_moved && silent_count == 4'(SILENT_PERIODS - 1)) begin
                lor_div <= 1'b1;
                if (!lor_div)
                    lor_parity_div <= !lor_parity_div;
            end else if (lor_ack_div == lor_parity_div && !silent) begin
                lor_div <= 1'b0;
            end
        end
    end

    ilcm_sync sync_lor (.clk(clk_ref), .rst_n(rst_ref_n), .d(lor_div), .q(lor_ref));
    ilcm_sync sync_lor_parity (.clk(clk_ref), .rst_n(rst_ref_n), .d(lor_parity_div), .q(lor_parity_ref));

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            lor_ref_last <= 1'b0;
            lor_ack_ref  <= 1'b0;
        end else begin
            lor_ref_last <= lor_ref;
            if (lor_ref)
                lor_ack_ref <= lor_parity_ref;
        end
    end

    ilcm_sync sync_lor_ack (.clk(clk_div), .rst_n(rst_div_n), .d(lor_ack_ref), .q(lor_ack_div));

    assign reference_back = lor_ref_last && !lor_ref;

    // outputs
    // lor_div clears only after the reference domain has dropped inject_flag and lock_flag, so the gating below
    // can end injection and lock without a reference edge but never start them.
    assign range_code = range_value;
    assign band       = band_code;
    assign dac        = dac_code;
    assign inj_en     = inject_flag && !lor_div;
    assign str        = strength;
    assign p          = 4'(divide_ratio - 5'd16);
    assign lock       = lock_flag && !lor_div;
    assign lor        = lor_div;
    assign cal_fail   = cal_fail_flag;
    assign err        = error_flag;
    assign state      = current_state;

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
