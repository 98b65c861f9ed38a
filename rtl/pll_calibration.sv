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
        SCALE, DIVIDE, NORMALISE, REALIGN_HOLD, REALIGN_WAIT, REALIGN_DIVIDE, REALIGN_HOLD_AGAIN, DONE, FAILED
    } phase_t;

    typedef enum logic [1:0] {COLLECT, FINISH_SCALE, FINISH_SUBTRACT, READY} stage_t;

    localparam int NORM_WORDS    = 16;
    localparam int NORM_DROP     = 5;
    localparam int DRIFT_DROP    = 5;
    localparam int GAIN_MIN      = 512;
    localparam int GAIN_MAX      = 8191;
    localparam int REALIGN_DROP  = 4;
    localparam int QUOTIENT_BITS = 16;
    localparam int OFFSET_LIMIT  = 31;
    localparam logic [11:0] CODE_MID  = 12'(32 << 6);
    localparam logic [11:0] CODE_LOW  = 12'(16 << 6);
    localparam logic [11:0] CODE_HIGH = 12'(48 << 6);

    phase_t phase;
    stage_t stage;

    logic [5:0]  count_edges;
    logic [4:0]  words;
    logic [13:0] sum_low, sum_high;
    logic [2:0]  bit_index;
    logic [4:0]  found;
    logic        have_low, have_high, gain_mode;
    logic signed [33:0] drift, drift_low, drift_high, drift16, drift48;
    logic        [34:0] coarse_step;
    logic signed [34:0] denominator;
    logic        [51:0] numerator [6];
    logic        [36:0] remainder [6];
    logic        [15:0] quotient [6];
    logic        [5:0]  overflow;
    logic        [4:0]  iteration;
    logic signed [17:0] residue [4];
    logic        [17:0] terms [4];
    logic        [1:0]  term_index;
    logic               offset_sign;
    logic        [19:0] offset_remainder;
    logic        [4:0]  offset;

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
    logic signed [34:0] pair_step;
    logic        [34:0] low_size, high_size;

    logic signed [34:0] low_wide, high_wide;

    assign low_wide  = drift_low;
    assign high_wide = drift_high;
    assign pair_step = high_wide - low_wide;
    assign low_size  = low_wide < 0 ? -low_wide : low_wide;
    assign high_size = high_wide < 0 ? -high_wide : high_wide;

    // DIVIDERS
    // Six restoring dividers run side by side, one quotient bit a cycle. The top of each
    // numerator is preloaded, and a preload already at or above the denominator saturates.
    logic        [36:0] shifted [6];
    logic               subtract [6];
    logic        [15:0] quotient_next [6];
    logic        [15:0] result [6];
    logic        [4:0]  bit_position;
    logic signed [17:0] preset_wide;
    logic        [34:0] magnitude16;

    assign bit_position = 5'(QUOTIENT_BITS) - iteration;
    logic signed [34:0] drift16_wide;

    assign drift16_wide = drift16;
    assign magnitude16  = drift16_wide < 0 ? -drift16_wide : drift16_wide;

    for (genvar i = 0; i < 6; i++) begin : dividers
        assign shifted[i]       = {remainder[i][35:0], numerator[i][bit_position]};
        assign subtract[i]      = shifted[i] >= 37'(denominator);
        assign quotient_next[i] = {quotient[i][14:0], subtract[i]};
        assign result[i]        = overflow[i] ? 16'hFFFF : quotient_next[i];
    end

    assign preset_wide = drift16 >= 0 ? 18'(CODE_LOW) - 18'(result[0]) : 18'(CODE_LOW) + 18'(result[0]);

    // NORMALISER
    // Each cycle takes from every residue the signed power of two nearest it, ties to the larger.
    // A term of power p is 2^(p + 2) in the quotient's units.
    logic [17:0] residue_next [4];
    logic [17:0] terms_next [4];

    for (genvar i = 0; i < 4; i++) begin : normalisers
        logic [17:0] size;
        logic [4:0]  top;
        logic [3:0]  power;
        logic        negative, none;

        assign negative = residue[i] < 0;
        assign size     = negative ? -residue[i] : residue[i];

        always_comb begin
            top = 5'd0;
            for (int b = 1; b < 18; b++)
                if (size[b])
                    top = 5'(b);
        end

        assign none  = size < 18'd2;
        assign power = size < 18'd4 ? 4'd0 : 4'(top + 5'(size[top - 5'd1]) - 5'd2);

        assign residue_next[i] = none ? residue[i]
                               : negative ? 18'(residue[i] + (18'd4 << power))
                               : 18'(residue[i] - (18'd4 << power));
        assign terms_next[i]   = none ? terms[i] : terms[i] | (18'({1'b1, negative, power}) << (6 * term_index));
    end

    // REALIGNMENT OFFSET
    logic signed [15:0] word_error;
    logic        [14:0] word_size;

    assign word_error = 16'({dout, 4'd0}) - 16'(set_code);
    logic signed [15:0] word_negated;

    assign word_negated = -word_error;
    assign word_size    = word_error < 0 ? word_negated[14:0] : word_error[14:0];

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase            <= IDLE;
            stage            <= COLLECT;
            gain_mode        <= 1'b0;
            count_edges      <= 6'd0;
            words            <= 5'd0;
            sum_low          <= 14'd0;
            sum_high         <= 14'd0;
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
            drift48          <= '0;
            denominator      <= '0;
            overflow         <= '0;
            iteration        <= 5'd0;
            term_index       <= 2'd0;
            preset           <= CODE_MID;
            band_step        <= 12'd0;
            count            <= 5'd0;
            div_trim         <= 5'd0;
            div_hold         <= 1'b1;
            load             <= 1'b0;
            load_code        <= CODE_MID;
            offset_sign      <= 1'b0;
            offset_remainder <= 20'd0;
            offset           <= 5'd0;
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
            for (int i = 0; i < 6; i++) begin
                numerator[i] <= '0;
                remainder[i] <= '0;
                quotient[i]  <= '0;
            end
            for (int i = 0; i < 4; i++) begin
                residue[i] <= '0;
                terms[i]   <= '0;
            end
        end else begin
            load <= 1'b0;

            if (abort) begin
                phase    <= IDLE;
                div_hold <= 1'b1;
            end else if (start) begin
                fail      <= 4'd0;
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
                end else begin
                    count       <= count_start;
                    div_trim    <= count_start;
                    phase       <= NORM_LOW;
                    div_hold    <= 1'b1;
                    count_edges <= 6'd0;
                    words       <= 5'd0;
                    sum_low     <= 14'd0;
                    sum_high    <= 14'd0;
                    band        <= 5'd16;
                end
            end else begin
                case (phase)
                    NORM_LOW, NORM_HIGH: begin
                        if (count_edges >= 6'(NORM_DROP) && dout_valid) begin
                            if (phase == NORM_LOW)
                                sum_low <= sum_low + 14'(dout);
                            else
                                sum_high <= sum_high + 14'(dout);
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
                        set_code <= 14'(({1'b0, sum_low} + {1'b0, sum_high}) >> 1);
                        gain     <= sum_high - sum_low;
                        if (sum_high <= sum_low)
                            fail_with(4'b0001);
                        else if (sum_high - sum_low < 14'(GAIN_MIN) || sum_high - sum_low > 14'(GAIN_MAX))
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
                            drift48   <= drift;
                            phase     <= SCALE;
                            iteration <= 5'd0;
                        end
                    end

                    SEARCH_CHOOSE: begin
                        if (pair_step <= 0)
                            fail_with(4'b0100);
                        else begin
                            coarse_step <= 35'(pair_step);
                            band        <= (low_size <= high_size) ? found : found + 5'd1;
                            phase       <= GAIN_LOW;
                            div_hold    <= 1'b0;
                            load        <= 1'b1;
                            load_code   <= CODE_LOW;
                            restart();
                        end
                    end

                    SCALE: begin
                        if (iteration == 5'd0) begin
                            denominator  <= 35'(drift48) - 35'(drift16);
                            numerator[0] <= 52'(magnitude16) << 11;
                            numerator[1] <= 52'(coarse_step) << 14;
                            numerator[2] <= 52'(alpha_acquire) + (52'(alpha_acquire) << 2);
                            numerator[3] <= 52'(rho_acquire) + (52'(rho_acquire) << 2);
                            numerator[4] <= 52'(alpha_track) + (52'(alpha_track) << 2);
                            numerator[5] <= 52'(rho_track) + (52'(rho_track) << 2);
                            iteration    <= 5'd1;
                        end else if (denominator <= 0)
                            fail_with(4'b1000);
                        else begin
                            // times 273 after the 5 above: 1365 = 64 (64^2 - 1) / 6 / 32
                            for (int i = 2; i < 6; i++)
                                numerator[i] <= (numerator[i] + (numerator[i] << 4) + (numerator[i] << 8)) << 8;
                            phase     <= DIVIDE;
                            iteration <= 5'd0;
                        end
                    end

                    DIVIDE: begin
                        for (int i = 0; i < 6; i++) begin
                            if (iteration == 5'd0) begin
                                remainder[i] <= 37'(numerator[i] >> QUOTIENT_BITS);
                                overflow[i]  <= (numerator[i] >> QUOTIENT_BITS) >= 52'(denominator);
                                quotient[i]  <= 16'd0;
                            end else begin
                                remainder[i] <= subtract[i] ? shifted[i] - 37'(denominator) : shifted[i];
                                quotient[i]  <= quotient_next[i];
                            end
                        end
                        if (iteration == 5'(QUOTIENT_BITS)) begin
                            if (preset_wide < 0 || preset_wide > 18'sd4095)
                                fail_with(4'b0100);
                            else begin
                                preset <= 12'(preset_wide);
                                if (!gain_mode)
                                    band_step <= result[1] > 16'd4095 ? 12'd4095 : 12'(result[1]);
                                for (int i = 0; i < 4; i++) begin
                                    residue[i] <= 18'(result[i + 2]);
                                    terms[i]   <= 18'd0;
                                end
                                term_index <= 2'd0;
                                phase      <= NORMALISE;
                            end
                        end else
                            iteration <= iteration + 5'd1;
                    end

                    NORMALISE: begin
                        for (int i = 0; i < 4; i++) begin
                            residue[i] <= residue_next[i];
                            terms[i]   <= terms_next[i];
                        end
                        if (term_index == 2'd2) begin
                            phase       <= REALIGN_HOLD;
                            load        <= 1'b1;
                            load_code   <= preset;
                            div_hold    <= 1'b1;
                            count_edges <= 6'd0;
                        end else
                            term_index <= term_index + 2'd1;
                    end

                    REALIGN_HOLD, REALIGN_HOLD_AGAIN: begin
                        if (count_edges == 6'd1) begin
                            div_hold    <= 1'b0;
                            count_edges <= 6'd0;
                            if (phase == REALIGN_HOLD)
                                phase <= REALIGN_WAIT;
                            else
                                phase <= DONE;
                        end else
                            count_edges <= count_edges + 6'd1;
                    end

                    REALIGN_WAIT: begin
                        if (count_edges >= 6'(REALIGN_DROP) && dout_valid) begin
                            offset_sign      <= word_error < 0;
                            offset_remainder <= (20'(word_size) << 5) + 20'(gain >> 1);
                            offset           <= 5'd0;
                            phase            <= REALIGN_DIVIDE;
                        end
                        if (count_edges != 6'd63)
                            count_edges <= count_edges + 6'd1;
                    end

                    // A late DIV edge (DOUT above the set code) needs a larger count, which releases it earlier.
                    REALIGN_DIVIDE: begin
                        if (offset_remainder >= 20'(gain) && offset != 5'(OFFSET_LIMIT)) begin
                            offset_remainder <= offset_remainder - 20'(gain);
                            offset           <= offset + 5'd1;
                        end else begin
                            count       <= offset_sign ? count - offset : count + offset;
                            div_trim    <= offset_sign ? count - offset : count + offset;
                            div_hold    <= 1'b1;
                            count_edges <= 6'd0;
                            phase       <= REALIGN_HOLD_AGAIN;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    task automatic fail_with(input logic [3:0] flag);
        phase    <= FAILED;
        fail     <= flag;
        div_hold <= 1'b1;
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
