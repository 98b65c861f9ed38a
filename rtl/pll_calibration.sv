// Calibration: converter normalisation, band search, oscillator gain, coefficient scaling and realignment.
module pll_calibration (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        from_gain,      // keep the band, set code and gain given, measure from the gain on
    input  logic [4:0]  band_in,
    input  logic [13:0] set_code_in,
    input  logic [13:0] gain_in,
    input  logic [11:0] band_step_in,
    input  logic [4:0]  count_start,
    input  logic [4:0]  count_kept,
    input  logic [15:0] alpha_acquire,
    input  logic [15:0] rho_acquire,
    input  logic [15:0] alpha_track,
    input  logic [15:0] rho_track,
    input  logic [9:0]  dout,
    input  logic        dout_valid,
    output logic        busy,
    output logic        done,
    output logic        failed,
    output logic [3:0]  fail,           // rings stuck, gain out of range, outside the bands, oscillator gain
    output logic        force_lo,
    output logic        force_hi,
    output logic        div_hold,
    output logic [4:0]  div_trim,
    output logic [4:0]  band,
    output logic        load,
    output logic [11:0] load_code,
    output logic [13:0] set_code,       // 1/16 codes
    output logic [13:0] gain,           // converter codes a period, 1/16 codes
    output logic [11:0] preset,         // zero-drift fine code, 6.6
    output logic [11:0] band_step,      // fine code of one band, 6.6
    output logic [17:0] kp_acquire,
    output logic [17:0] ki_acquire,
    output logic [17:0] kp_track,
    output logic [17:0] ki_track,
    output logic [4:0]  count
);

    typedef enum logic [4:0] {
        IDLE, NORM_LOW, NORM_HIGH, NORM_CHECK, SEARCH, SEARCH_EDGE, SEARCH_CHOOSE, GAIN_LOW, GAIN_HIGH,
        SCALE, DIVIDE, REALIGN_HOLD, REALIGN_WAIT, REALIGN_SCALE, REALIGN_DIVIDE, REALIGN_HOLD_AGAIN, FINISH,
        DONE, FAILED
    } phase_t;

    typedef enum logic [1:0] {COLLECT, FINISH_SCALE, FINISH_SUBTRACT, READY} stage_t;
    typedef enum logic [2:0] {ENGINE_IDLE, FIRST_PASS, SECOND_PASS, LAST_TERMS, ENGINE_DONE} engine_t;

    localparam int NORM_WORDS    = 16;
    localparam int NORM_DROP     = 5;
    localparam int DRIFT_DROP    = 5;
    localparam int GAIN_MIN      = 512;
    localparam int GAIN_MAX      = 8191;
    localparam int REALIGN_DROP  = 4;
    localparam int QUOTIENT_BITS = 16;
    localparam int LANE_STEPS    = QUOTIENT_BITS + 1;
    localparam int LANE_BITS     = 54;
    localparam int OFFSET_STEPS  = 6;
    localparam int PRODUCT_STEPS = 6;
    localparam logic [11:0] CODE_MID  = 12'(32 << 6);
    localparam logic [11:0] CODE_LOW  = 12'(16 << 6);
    localparam logic [11:0] CODE_HIGH = 12'(48 << 6);

    phase_t  phase;
    stage_t  stage;
    engine_t engine;

    logic [5:0]  count_edges;
    logic [4:0]  words;
    logic        [14:0] sum_total;
    logic signed [14:0] sum_difference;     // NH - NL so far
    logic [2:0]  bit_index;
    logic [4:0]  found;
    logic        have_low, have_high, gain_mode;
    logic signed [33:0] drift, drift_low, drift_high, drift16;
    logic        [34:0] coarse_step;
    logic signed [34:0] denominator;
    logic        [LANE_BITS-1:0] lane [3];
    logic        [4:0]  lane_step;
    logic        [26:0] product [4];        // gear times 1365
    logic        [4:0]  product_step;
    logic        [15:0] pending;
    logic        [16:0] residue_size;
    logic               residue_negative, normalising;
    logic        [1:0]  term_index, coefficient;
    logic        [17:0] terms [4];
    logic               offset_sign;
    logic signed [15:0] word_error;
    logic        [21:0] offset_lane;

    assign busy     = phase != IDLE && phase != DONE && phase != FAILED;
    assign done     = phase == DONE;
    assign failed   = phase == FAILED;
    assign force_lo = phase == NORM_LOW;
    assign force_hi = phase == NORM_HIGH;
    assign kp_acquire = terms[0];
    assign ki_acquire = terms[1];
    assign kp_track   = terms[2];
    assign ki_track   = terms[3];

    // DRIFT ENGINE
    // Least squares over the unwrapped phase u without a multiplier: with A the running sum
    // of u and B the sum of A over the first N - 1 samples, sum (2k - N + 1) u_k = (N - 1) A - 2 B.
    logic               search_window, drift_phase, take_drift, drift_full;
    logic        [6:0]  drift_words, taken;
    logic        [9:0]  previous;
    logic signed [15:0] step_raw, step_wrapped, difference;
    logic               difference_valid, phase_valid;
    logic signed [19:0] phase_sum;
    logic signed [25:0] sum_a;
    logic signed [31:0] sum_b;

    assign search_window = phase == SEARCH || phase == SEARCH_EDGE;
    assign drift_phase   = search_window || phase == GAIN_LOW || phase == GAIN_HIGH;
    assign drift_words   = search_window ? 7'd32 : 7'd64;
    assign take_drift    = stage == COLLECT && count_edges >= 6'(DRIFT_DROP) && dout_valid && taken < drift_words;
    assign drift_full    = taken == drift_words && !difference_valid && !phase_valid;

    assign step_raw = 16'(signed'({1'b0, dout}) - signed'({1'b0, previous})) <<< 4;

    logic signed [15:0] half_period, period;

    assign half_period  = signed'(16'(gain >> 1));
    assign period       = signed'(16'(gain));
    assign step_wrapped = step_raw > half_period ? step_raw - period
                        : step_raw < -half_period ? step_raw + period : step_raw;

    // SAR DECISION
    logic       fast;
    logic [4:0] found_next;
    logic [2:0] bit_next;

    assign fast       = drift < 0;
    assign found_next = fast ? band : found;
    assign bit_next   = bit_index - 3'd1;

    // BAND CHOICE
    // |low| <= |high| from the sum and the difference of the two drifts and their signs, so
    // that no magnitude is formed ahead of a compare.
    logic signed [34:0] pair_step, pair_sum;
    logic signed [34:0] low_wide, high_wide;
    logic               low_nearer;

    assign low_wide  = drift_low;
    assign high_wide = drift_high;
    assign pair_step = high_wide - low_wide;
    assign pair_sum  = high_wide + low_wide;

    always_comb begin
        case ({drift_low[33], drift_high[33]})
            2'b10:   low_nearer = pair_sum >= 0;
            2'b00:   low_nearer = pair_step >= 0;
            2'b11:   low_nearer = pair_step <= 0;
            default: low_nearer = pair_sum <= 0;
        endcase
    end

    // GEAR PRODUCTS
    // Each gear is multiplied by 1365 = 0b10101010101 in six shift-and-add steps while the
    // oscillator gain is measured, one gear after the other.
    logic [1:0]  product_gear;
    logic [15:0] product_input;
    logic        product_busy;

    assign product_gear  = 2'(product_step / 5'(PRODUCT_STEPS));
    assign product_busy  = product_step < 5'(4 * PRODUCT_STEPS);
    assign product_input = product_gear == 2'd0 ? alpha_acquire : product_gear == 2'd1 ? rho_acquire
                         : product_gear == 2'd2 ? alpha_track : rho_track;

    // DIVIDER LANES
    // Three restoring dividers share the denominator and take the six quotients in two passes:
    // the preset and both acquisition gears, then the band step and both tracking gears. A lane
    // holds the remainder above the numerator bits still to come, which make room for the
    // quotient bits. Its first step takes the overflow bit, which saturates the quotient.
    logic [36:0] shifted [3];
    logic [37:0] difference_lane [3];
    logic        subtract [3];
    logic [15:0] result [3];
    logic [34:0] magnitude16;
    logic signed [34:0] drift16_wide;

    assign drift16_wide = drift16;
    assign magnitude16  = drift16_wide < 0 ? -drift16_wide : drift16_wide;

    for (genvar i = 0; i < 3; i++) begin : lanes
        assign shifted[i]         = {lane[i][52:17], lane[i][16]};
        assign difference_lane[i] = {1'b0, shifted[i]} - {3'b0, denominator};
        assign subtract[i]        = !difference_lane[i][37];
        assign result[i]          = lane[i][16] ? 16'hFFFF : lane[i][15:0];
    end

    // PRESET
    // The integrator preset is 16 fine codes less or more the zero-drift distance, which must
    // stay within the code range.
    logic        preset_ok;
    logic [11:0] preset_next;

    assign preset_ok   = drift16 >= 0 ? result[0] <= 16'(CODE_LOW) : result[0] <= 16'(4095 - CODE_LOW);
    assign preset_next = drift16 >= 0 ? CODE_LOW - 12'(result[0]) : CODE_LOW + 12'(result[0]);

    // NORMALISER
    // One residue at a time, in sign and magnitude. The nearest power of two to a magnitude
    // with its leading one at t is 2^t or 2^(t + 1), so the new magnitude is the old one without
    // its leading one, or 2^(t + 1) less the old one, which flips the sign. A term of power p is
    // 2^(p + 2) in the quotient's units.
    logic [16:0] smear, leading;
    logic [4:0]  top;
    logic        upper, none;
    logic [3:0]  power;
    logic [16:0] negated_size, size_next;
    logic [5:0]  term_field;

    always_comb begin
        smear = residue_size;
        for (int b = 15; b >= 0; b--)
            smear[b] = smear[b] | smear[b + 1];
        top = 5'd0;
        for (int b = 1; b < 17; b++)
            if (residue_size[b])
                top = 5'(b);
    end

    assign leading      = smear & ~(smear >> 1);
    assign upper        = (residue_size & (leading >> 1)) != 17'd0 || residue_size[16:2] == 15'd0;
    assign none         = residue_size[16:1] == 16'd0;
    assign power        = residue_size[16:2] == 15'd0 ? 4'd0 : 4'(top + 5'(upper) - 5'd2);
    assign negated_size = -residue_size;
    assign size_next    = upper ? (residue_size[16:2] == 15'd0 ? 17'd4 - residue_size : negated_size & smear)
                        : residue_size & ~leading;
    assign term_field   = {1'b1, residue_negative, power};

    // REALIGNMENT OFFSET
    // The offset round((dout - set/16) * 32 / G), at most 31, by a restoring division whose
    // first step tests for 32 or more.
    logic [15:0] offset_shifted;
    logic [16:0] offset_difference;
    logic        offset_subtract;
    logic [21:0] error_scaled;
    logic [4:0]  offset;

    assign error_scaled      = {word_error[15], word_error, 5'd0};
    assign offset            = offset_lane[5] ? 5'd31 : offset_lane[4:0];
    assign offset_shifted    = {offset_lane[20:6], offset_lane[5]};
    assign offset_difference = {1'b0, offset_shifted} - {3'b0, gain};
    assign offset_subtract   = !offset_difference[16];

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase            <= IDLE;
            stage            <= COLLECT;
            engine           <= ENGINE_IDLE;
            gain_mode        <= 1'b0;
            count_edges      <= 6'd0;
            words            <= 5'd0;
            sum_total        <= '0;
            sum_difference   <= '0;
            set_code         <= 14'd0;
            gain             <= 14'd0;
            band             <= 5'd16;
            bit_index        <= 3'd4;
            found            <= 5'd0;
            have_low         <= 1'b0;
            have_high        <= 1'b0;
            drift_low        <= '0;
            drift_high       <= '0;
            coarse_step      <= '0;
            drift16          <= '0;
            denominator      <= '0;
            lane_step        <= 5'd0;
            product_step     <= 5'd0;
            pending          <= 16'd0;
            residue_size     <= 17'd0;
            residue_negative <= 1'b0;
            normalising      <= 1'b0;
            term_index       <= 2'd0;
            coefficient      <= 2'd0;
            preset           <= CODE_MID;
            band_step        <= 12'd0;
            count            <= 5'd0;
            div_trim         <= 5'd0;
            div_hold         <= 1'b1;
            load             <= 1'b0;
            load_code        <= CODE_MID;
            offset_sign      <= 1'b0;
            word_error       <= '0;
            offset_lane      <= '0;
            fail             <= 4'd0;
            previous         <= 10'd0;
            difference       <= '0;
            difference_valid <= 1'b0;
            phase_sum        <= '0;
            phase_valid      <= 1'b0;
            sum_a            <= '0;
            sum_b            <= '0;
            taken            <= 7'd0;
            drift            <= '0;
            for (int i = 0; i < 3; i++)
                lane[i] <= '0;
            for (int i = 0; i < 4; i++) begin
                product[i] <= '0;
                terms[i]   <= '0;
            end
        end else begin
            load <= 1'b0;

            if (abort) begin
                phase       <= IDLE;
                engine      <= ENGINE_IDLE;
                normalising <= 1'b0;
                div_hold    <= 1'b1;
            end else if (start) begin
                fail        <= 4'd0;
                engine      <= ENGINE_IDLE;
                normalising <= 1'b0;
                gain_mode <= from_gain;
                band_step <= band_step_in;
                if (from_gain) begin
                    band      <= band_in;
                    set_code  <= set_code_in;
                    gain      <= gain_in;
                    count     <= count_kept;
                    div_trim  <= count_kept;
                    phase     <= GAIN_LOW;
                    div_hold  <= 1'b0;
                    load      <= 1'b1;
                    load_code <= CODE_LOW;
                    restart();
                    clear_products();
                end else begin
                    count          <= count_start;
                    div_trim       <= count_start;
                    phase          <= NORM_LOW;
                    div_hold       <= 1'b1;
                    count_edges    <= 6'd0;
                    words          <= 5'd0;
                    sum_total      <= '0;
                    sum_difference <= '0;
                    band           <= 5'd16;
                end
            end else begin
                engine_step();

                case (phase)
                    NORM_LOW, NORM_HIGH: begin
                        if (count_edges >= 6'(NORM_DROP) && dout_valid) begin
                            sum_total <= sum_total + 15'(dout);
                            if (phase == NORM_LOW)
                                sum_difference <= sum_difference - 15'(dout);
                            else
                                sum_difference <= sum_difference + 15'(dout);
                            words <= words + 5'd1;
                            if (words == 5'(NORM_WORDS - 1)) begin
                                if (phase == NORM_LOW)
                                    phase <= NORM_HIGH;
                                else
                                    phase <= NORM_CHECK;
                                words       <= 5'd0;
                            end
                        end
                        if (count_edges >= 6'(NORM_DROP) && dout_valid && words == 5'(NORM_WORDS - 1))
                            count_edges <= 6'd0;
                        else if (count_edges != 6'd63)
                            count_edges <= count_edges + 6'd1;
                    end

                    NORM_CHECK: begin
                        set_code <= 14'(sum_total >> 1);
                        gain     <= 14'(sum_difference);
                        if (sum_difference <= 0)
                            fail_with(4'b0001);
                        else if (sum_difference < 15'(GAIN_MIN) || sum_difference > 15'(GAIN_MAX))
                            fail_with(4'b0010);
                        else begin
                            phase     <= SEARCH;
                            band      <= 5'd16;
                            bit_index <= 3'd4;
                            found     <= 5'd0;
                            have_low  <= 1'b0;
                            have_high <= 1'b0;
                            div_hold  <= 1'b0;
                            load      <= 1'b1;
                            load_code <= CODE_MID;
                            restart();
                        end
                    end

                    SEARCH, SEARCH_EDGE, GAIN_LOW, GAIN_HIGH: begin
                        if (phase == GAIN_LOW || phase == GAIN_HIGH)
                            product_step_next();
                        if (stage != READY)
                            drift_step();
                        else if (phase == SEARCH) begin
                            // A negative drift is a fast oscillator: the band is kept and a higher one tried.
                            found <= found_next;
                            if (fast) begin
                                have_low  <= 1'b1;
                                drift_low <= drift;
                            end else begin
                                have_high  <= 1'b1;
                                drift_high <= drift;
                            end
                            if (bit_index != 3'd0) begin
                                bit_index <= bit_next;
                                band      <= found_next | (5'd1 << bit_next);
                                restart();
                            end else if (!(have_high || !fast)) begin
                                band  <= 5'd30;
                                phase <= SEARCH_EDGE;
                                restart();
                            end else if (!(have_low || fast)) begin
                                band  <= 5'd0;
                                phase <= SEARCH_EDGE;
                                restart();
                            end else
                                phase <= SEARCH_CHOOSE;
                        end else if (phase == SEARCH_EDGE) begin
                            if (band == 5'd30)
                                drift_high <= drift_low;
                            drift_low <= drift;
                            found     <= band;
                            phase     <= SEARCH_CHOOSE;
                        end else if (phase == GAIN_LOW) begin
                            drift16   <= drift;
                            phase     <= GAIN_HIGH;
                            div_hold  <= 1'b0;
                            load      <= 1'b1;
                            load_code <= CODE_HIGH;
                            restart();
                        end else begin
                            // The lanes load here and take their first step in SCALE, which checks the denominator.
                            denominator <= 35'(drift) - 35'(drift16);
                            lane[0]     <= LANE_BITS'(magnitude16) << 11;
                            lane[1]     <= LANE_BITS'(product[0]) << 8;
                            lane[2]     <= LANE_BITS'(product[1]) << 8;
                            lane_step   <= 5'd0;
                            engine      <= FIRST_PASS;
                            phase       <= SCALE;
                        end
                    end

                    SEARCH_CHOOSE: begin
                        if (pair_step <= 0)
                            fail_with(4'b0100);
                        else begin
                            coarse_step <= 35'(pair_step);
                            band        <= low_nearer ? found : found + 5'd1;
                            phase       <= GAIN_LOW;
                            div_hold    <= 1'b0;
                            load        <= 1'b1;
                            load_code   <= CODE_LOW;
                            restart();
                            clear_products();
                        end
                    end

                    SCALE: begin
                        if (denominator <= 0)
                            fail_with(4'b1000);
                        else
                            phase <= DIVIDE;
                    end

                    // The first pass's turn gives the preset, and the realignment starts while the
                    // second pass and the normaliser run.
                    DIVIDE: begin
                        if (engine == FIRST_PASS && lane_step == 5'(LANE_STEPS)) begin
                            if (!preset_ok)
                                fail_with(4'b0100);
                            else begin
                                preset      <= preset_next;
                                phase       <= REALIGN_HOLD;
                                load        <= 1'b1;
                                load_code   <= preset_next;
                                div_hold    <= 1'b1;
                                count_edges <= 6'd0;
                            end
                        end
                    end

                    REALIGN_HOLD, REALIGN_HOLD_AGAIN: begin
                        if (count_edges == 6'd1) begin
                            div_hold    <= 1'b0;
                            count_edges <= 6'd0;
                            if (phase == REALIGN_HOLD)
                                phase <= REALIGN_WAIT;
                            else if (engine == ENGINE_DONE)
                                phase <= DONE;
                            else
                                phase <= FINISH;
                        end else
                            count_edges <= count_edges + 6'd1;
                    end

                    REALIGN_WAIT: begin
                        if (count_edges >= 6'(REALIGN_DROP) && dout_valid) begin
                            word_error <= 16'({dout, 4'd0}) - 16'(set_code);
                            phase      <= REALIGN_SCALE;
                        end
                        if (count_edges != 6'd63)
                            count_edges <= count_edges + 6'd1;
                    end

                    REALIGN_SCALE: begin
                        offset_sign <= word_error < 0;
                        offset_lane <= word_error < 0 ? 22'(gain >> 1) - error_scaled : 22'(gain >> 1) + error_scaled;
                        count_edges <= 6'd0;
                        phase       <= REALIGN_DIVIDE;
                    end

                    // A late DIV edge (DOUT above the set code) needs a larger count, which releases it earlier.
                    REALIGN_DIVIDE: begin
                        if (count_edges == 6'(OFFSET_STEPS)) begin
                            count       <= offset_sign ? count - offset : count + offset;
                            div_trim    <= offset_sign ? count - offset : count + offset;
                            div_hold    <= 1'b1;
                            count_edges <= 6'd0;
                            phase       <= REALIGN_HOLD_AGAIN;
                        end else begin
                            offset_lane <= {offset_subtract ? offset_difference[15:0] : offset_shifted,
                                            offset_lane[4:0], offset_subtract};
                            count_edges <= count_edges + 6'd1;
                        end
                    end

                    FINISH: begin
                        if (engine == ENGINE_DONE)
                            phase <= DONE;
                    end

                    default: ;
                endcase
            end
        end
    end

    task automatic fail_with(input logic [3:0] flag);
        phase       <= FAILED;
        engine      <= ENGINE_IDLE;
        normalising <= 1'b0;
        fail        <= flag;
        div_hold    <= 1'b1;
    endtask

    task automatic clear_products();
        product_step <= 5'd0;
        for (int i = 0; i < 4; i++)
            product[i] <= '0;
    endtask

    task automatic product_step_next();
        if (product_busy) begin
            product[product_gear] <= (product[product_gear] << 2) + 27'(product_input);
            product_step          <= product_step + 5'd1;
        end
    endtask

    task automatic take_residue(input logic [15:0] quotient, input logic [1:0] index);
        residue_size     <= 17'(quotient);
        residue_negative <= 1'b0;
        coefficient      <= index;
        term_index       <= 2'd0;
        normalising      <= 1'b1;
    endtask

    // ARITHMETIC ENGINE
    task automatic engine_step();
        if (engine == FIRST_PASS || engine == SECOND_PASS) begin
            if (lane_step == 5'(LANE_STEPS)) begin
                lane_step <= 5'd0;
                if (engine == FIRST_PASS) begin
                    lane[0] <= LANE_BITS'(coarse_step) << 14;
                    lane[1] <= LANE_BITS'(product[2]) << 8;
                    lane[2] <= LANE_BITS'(product[3]) << 8;
                    for (int i = 0; i < 4; i++)
                        terms[i] <= 18'd0;
                    pending <= result[2];
                    take_residue(result[1], 2'd0);
                    engine  <= SECOND_PASS;
                end else begin
                    if (!gain_mode)
                        band_step <= result[0] > 16'd4095 ? 12'd4095 : 12'(result[0]);
                    take_residue(result[1], 2'd2);
                    engine <= LAST_TERMS;
                end
            end else begin
                for (int i = 0; i < 3; i++)
                    lane[i] <= {subtract[i] ? difference_lane[i][36:0] : shifted[i], lane[i][15:0], subtract[i]};
                lane_step <= lane_step + 5'd1;
            end
        end

        if (normalising) begin
            if (!none) begin
                residue_size          <= size_next;
                residue_negative      <= residue_negative ^ upper;
                terms[coefficient]    <= terms[coefficient] | (18'(term_field) << (6 * term_index));
            end
            if (term_index == 2'd2) begin
                if (coefficient == 2'd0)
                    take_residue(pending, 2'd1);
                else if (coefficient == 2'd2)
                    take_residue(result[2], 2'd3);
                else begin
                    normalising <= 1'b0;
                    if (coefficient == 2'd3)
                        engine <= ENGINE_DONE;
                end
            end else
                term_index <= term_index + 2'd1;
        end
    endtask

    task automatic restart();
        stage            <= COLLECT;
        count_edges      <= 6'd0;
        taken            <= 7'd0;
        difference_valid <= 1'b0;
        phase_valid      <= 1'b0;
        phase_sum        <= '0;
        sum_a            <= '0;
        sum_b            <= '0;
    endtask

    task automatic drift_step();
        case (stage)
            COLLECT: begin
                if (phase_valid) begin
                    sum_b <= sum_b + 32'(sum_a);
                    sum_a <= sum_a + 26'(phase_sum);
                end
                if (difference_valid)
                    phase_sum <= phase_sum + 20'(difference);
                phase_valid      <= difference_valid;
                difference_valid <= take_drift;
                if (take_drift) begin
                    difference <= taken == 7'd0 ? 16'sd0 : step_wrapped;
                    previous   <= dout;
                    taken      <= taken + 7'd1;
                end
                if (drift_full)
                    stage <= FINISH_SCALE;
                if (count_edges != 6'd63)
                    count_edges <= count_edges + 6'd1;
            end
            FINISH_SCALE: begin
                drift <= search_window ? (34'(sum_a) <<< 5) - 34'(sum_a) : (34'(sum_a) <<< 6) - 34'(sum_a);
                stage <= FINISH_SUBTRACT;
            end
            FINISH_SUBTRACT: begin
                drift <= drift - (34'(sum_b) <<< 1);
                stage <= READY;
            end
            default: ;
        endcase
    endtask

endmodule
