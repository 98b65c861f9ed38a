// Sequencer: start, calibration, wake with kept codes, gears, lock, loss of lock and band steps.
module pll_sequencer #(
    parameter int PRESET_BAND = 16,
    parameter int BIAS_WAIT   = 40    // REF edges from reset before the first start
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic [4:0]  control,
    input  logic [4:0]  preset_band,
    input  logic [11:0] preset_fine,
    input  logic [13:0] preset_set_code,
    input  logic [17:0] preset_kp_acquire,
    input  logic [17:0] preset_ki_acquire,
    input  logic [17:0] preset_kp_track,
    input  logic [17:0] preset_ki_track,
    input  logic [4:0]  trim_start,
    input  logic        cal_done,
    input  logic        cal_failed,
    input  logic [3:0]  cal_fail,
    input  logic        cal_force_lo,
    input  logic        cal_force_hi,
    input  logic        cal_div_hold,
    input  logic [4:0]  cal_div_trim,
    input  logic [4:0]  cal_band,
    input  logic        cal_load,
    input  logic [11:0] cal_load_code,
    input  logic [13:0] cal_set_code,
    input  logic [13:0] cal_gain,
    input  logic [11:0] cal_band_step,
    input  logic [17:0] cal_kp_acquire,
    input  logic [17:0] cal_ki_acquire,
    input  logic [17:0] cal_kp_track,
    input  logic [17:0] cal_ki_track,
    input  logic [4:0]  cal_count,
    input  logic        settled,
    input  logic        steady,
    input  logic        lost,
    input  logic [11:0] integ_code,
    input  logic        integ_rail_high,
    input  logic        integ_rail_low,
    input  logic [9:0]  dout,
    input  logic        dout_valid,
    output logic        dco_en,
    output logic        tdc_en,
    output logic        force_lo,
    output logic        force_hi,
    output logic        div_hold,
    output logic [4:0]  div_trim,
    output logic [4:0]  coarse,
    output logic        lock,
    output logic        listen,
    output logic [13:0] set_code,
    output logic        use_poles,
    output logic        tracking,
    output logic [17:0] kp_terms,
    output logic [17:0] ki_terms,
    output logic        run,
    output logic        integrate,
    output logic        load,
    output logic [11:0] load_code,
    output logic        modulate,
    output logic        cal_start,
    output logic        cal_from_gain,
    output logic        cal_abort,
    output logic        detect_clear,
    output logic        apply,
    output logic [5:0]  flag_set,
    output logic [2:0]  state,
    output logic        valid,
    output logic        calibrating,
    output logic        failed,
    output logic [13:0] force_gain,
    output logic [17:0] force_kp_acquire,
    output logic [17:0] force_ki_acquire,
    output logic [17:0] force_kp_track,
    output logic [17:0] force_ki_track,
    output logic [4:0]  force_count,
    output logic [11:0] force_band_step,
    output logic [4:0]  kept_band,
    output logic [11:0] kept_code,
    output logic [13:0] kept_set_code,
    output logic [13:0] kept_gain,
    output logic [17:0] kept_kp_acquire,
    output logic [17:0] kept_ki_acquire,
    output logic [17:0] kept_kp_track,
    output logic [17:0] kept_ki_track,
    output logic [4:0]  kept_count,
    output logic [11:0] kept_band_step
);

    typedef enum logic [2:0] {STANDBY, START, CALIBRATE, WAKE, ACQUIRE, TRACK, LOCKED, FAILED} state_t;

    localparam int START_CALIBRATION = 2;
    localparam int RUN_DELAY         = 2;
    localparam int RELOCK_LIMIT      = 511;
    localparam int RAIL_EDGES        = 64;
    localparam int GAIN_MIN          = 512;
    localparam logic [11:0] BAND_STEP_PRESET = 12'(32 << 6);
    localparam logic [11:0] CODE_MID         = 12'(32 << 6);

    // WAKE TIMELINE
    // REF edges after the wake edge. The refresh forces TIN low for conversions 3 to 6 and
    // high for 8 to 11 while DIV already runs, so the first update comes from conversion 13.
    localparam int WAKE_TDC       = 1;
    localparam int WAKE_DIV       = 4;
    localparam int LISTEN_REFRESH = 1;
    localparam int LISTEN_PLAIN   = 6;
    localparam int FORCE_HIGH     = 7;
    localparam int FORCE_END      = 12;
    localparam int REFRESH_LOW    = 6;
    localparam int REFRESH_HIGH   = 11;
    localparam int REFRESH_WORDS  = 4;
    localparam int RUN_REFRESH    = 15;
    localparam int RUN_PLAIN      = 10;

    // CONTROL BITS
    logic preset_start, wake_refresh, poles_wanted, hold;

    assign preset_start = control[0];
    assign wake_refresh = control[1];
    assign poles_wanted = control[3];
    assign hold         = control[4];

    state_t state_q;
    logic [5:0]  bias;
    logic [3:0]  edges, edge_next;
    logic [8:0]  timeout;
    logic        attempt, cold, refresh;
    logic [6:0]  rail_count, rail_count_next;
    logic        rail_high;
    logic        [12:0] sum_total, sum_total_next;
    logic signed [12:0] sum_difference, sum_difference_next;   // high words less low words

    assign state       = state_q;
    assign calibrating = state_q == CALIBRATE;
    assign failed      = state_q == FAILED;
    assign edge_next   = edges + 4'd1;

    // BAND STEP
    logic rail, band_step_due;

    assign rail            = integ_rail_high || integ_rail_low;
    assign rail_count_next = rail && rail_high == integ_rail_high
                           ? (rail_count == 7'(RAIL_EDGES) ? rail_count : rail_count + 7'd1)
                           : 7'(rail);
    assign band_step_due   = rail_count_next == 7'(RAIL_EDGES);

    logic [12:0] code_down, code_up;

    assign code_down = {1'b0, integ_code} - {1'b0, force_band_step};
    assign code_up   = {1'b0, integ_code} + {1'b0, force_band_step};

    // WAKE REFRESH SUMS
    // Kept as total and difference, so the last word needs one sum before the set code and gain.
    assign sum_total_next      = sum_total + 13'(dout);
    assign sum_difference_next = sum_difference + 13'(dout);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q          <= STANDBY;
            bias             <= 6'd0;
            edges            <= 4'd0;
            timeout          <= 9'd0;
            attempt          <= 1'b0;
            cold             <= 1'b0;
            refresh          <= 1'b0;
            rail_count       <= 7'd0;
            rail_high        <= 1'b0;
            sum_total        <= 13'd0;
            sum_difference   <= 13'd0;
            coarse           <= 5'(PRESET_BAND);
            set_code         <= 14'd0;
            force_gain       <= 14'd0;
            force_kp_acquire <= 18'd0;
            force_ki_acquire <= 18'd0;
            force_kp_track   <= 18'd0;
            force_ki_track   <= 18'd0;
            force_count      <= 5'd0;
            force_band_step  <= 12'd0;
            kept_band        <= 5'(PRESET_BAND);
            kept_code        <= 12'd0;
            kept_set_code    <= 14'd0;
            kept_gain        <= 14'd0;
            kept_kp_acquire  <= 18'd0;
            kept_ki_acquire  <= 18'd0;
            kept_kp_track    <= 18'd0;
            kept_ki_track    <= 18'd0;
            kept_count       <= 5'd0;
            kept_band_step   <= 12'd0;
            valid            <= 1'b0;
            dco_en           <= 1'b0;
            tdc_en           <= 1'b0;
            force_lo         <= 1'b0;
            force_hi         <= 1'b0;
            div_hold         <= 1'b1;
            div_trim         <= 5'd0;
            lock             <= 1'b0;
            listen           <= 1'b0;
            use_poles        <= 1'b0;
            tracking         <= 1'b0;
            kp_terms         <= 18'd0;
            ki_terms         <= 18'd0;
            run              <= 1'b0;
            integrate        <= 1'b0;
            load             <= 1'b0;
            load_code        <= CODE_MID;
            modulate         <= 1'b0;
            cal_start        <= 1'b0;
            cal_from_gain    <= 1'b0;
            cal_abort        <= 1'b0;
            detect_clear     <= 1'b1;
            apply            <= 1'b0;
            flag_set         <= 6'd0;
        end else begin
            load      <= 1'b0;
            cal_start <= 1'b0;
            cal_abort <= 1'b0;
            apply     <= 1'b0;
            flag_set  <= 6'd0;
            if (bias != 6'(BIAS_WAIT))
                bias <= bias + 6'd1;

            if (standby) begin
                if (state_q == LOCKED) begin
                    kept_band <= coarse;
                    kept_code <= integ_code;
                end
                sleep();
                cal_abort    <= 1'b1;
                apply        <= 1'b1;
                detect_clear <= 1'b1;
                state_q      <= STANDBY;
            end else begin
                case (state_q)
                    STANDBY: begin
                        apply <= 1'b1;
                        if (bias == 6'(BIAS_WAIT)) begin
                            dco_en     <= 1'b1;
                            modulate   <= 1'b1;
                            div_trim   <= force_count;
                            edges      <= 4'd0;
                            attempt    <= 1'b0;
                            timeout    <= 9'd0;
                            rail_count <= 7'd0;
                            if (preset_start) begin
                                kept_band       <= preset_band;
                                kept_code       <= preset_fine;
                                kept_set_code   <= preset_set_code;
                                kept_gain       <= force_gain;
                                kept_kp_acquire <= preset_kp_acquire;
                                kept_ki_acquire <= preset_ki_acquire;
                                kept_kp_track   <= preset_kp_track;
                                kept_ki_track   <= preset_ki_track;
                                kept_count      <= trim_start;
                                kept_band_step  <= BAND_STEP_PRESET;
                                valid           <= 1'b1;
                                coarse           <= preset_band;
                                set_code         <= preset_set_code;
                                force_kp_acquire <= preset_kp_acquire;
                                force_ki_acquire <= preset_ki_acquire;
                                force_kp_track   <= preset_kp_track;
                                force_ki_track   <= preset_ki_track;
                                force_count      <= trim_start;
                                force_band_step  <= BAND_STEP_PRESET;
                                load_code        <= preset_fine;
                                div_trim         <= trim_start;
                                kp_terms         <= preset_kp_acquire;
                                ki_terms         <= preset_ki_acquire;
                            end else if (valid) begin
                                coarse           <= kept_band;
                                set_code         <= kept_set_code;
                                force_gain       <= kept_gain;
                                force_kp_acquire <= kept_kp_acquire;
                                force_ki_acquire <= kept_ki_acquire;
                                force_kp_track   <= kept_kp_track;
                                force_ki_track   <= kept_ki_track;
                                force_count      <= kept_count;
                                force_band_step  <= kept_band_step;
                                load_code        <= kept_code;
                                div_trim         <= kept_count;
                                kp_terms         <= kept_kp_acquire;
                                ki_terms         <= kept_ki_acquire;
                            end
                            if (preset_start || valid) begin
                                load      <= 1'b1;
                                refresh   <= wake_refresh;
                                cold      <= 1'b0;
                                sum_total      <= 13'd0;
                                sum_difference <= 13'd0;
                                tracking  <= 1'b0;
                                use_poles <= 1'b0;
                                integrate <= 1'b0;
                                state_q   <= WAKE;
                            end else
                                state_q <= START;
                        end
                    end

                    START: begin
                        edges  <= edge_next;
                        tdc_en <= 1'b1;
                        listen <= 1'b1;
                        if (edge_next == 4'(START_CALIBRATION)) begin
                            cal_start     <= 1'b1;
                            cal_from_gain <= 1'b0;
                            cold          <= 1'b1;
                            attempt       <= 1'b0;
                            state_q       <= CALIBRATE;
                        end
                    end

                    CALIBRATE: begin
                        force_lo  <= cal_force_lo;
                        force_hi  <= cal_force_hi;
                        div_hold  <= cal_div_hold;
                        div_trim  <= cal_div_trim;
                        load      <= cal_load;
                        load_code <= cal_load_code;
                        run       <= 1'b0;
                        tdc_en    <= 1'b1;
                        listen    <= 1'b1;
                        coarse    <= cal_band;
                        // The first edge after a start still sees the calibration's earlier result.
                        if (!cal_start) begin
                            if (cal_failed && cal_from_gain) begin
                                // Cold calibration after a failed gain step
                                flag_set      <= 6'(cal_fail);
                                cal_start     <= 1'b1;
                                cal_from_gain <= 1'b0;
                                attempt       <= 1'b0;
                            end else if (cal_failed) begin
                                flag_set <= 6'(cal_fail);
                                sleep();
                                state_q <= FAILED;
                            end else if (cal_done) begin
                                set_code         <= cal_set_code;
                                force_gain       <= cal_gain;
                                force_kp_acquire <= cal_kp_acquire;
                                force_ki_acquire <= cal_ki_acquire;
                                force_kp_track   <= cal_kp_track;
                                force_ki_track   <= cal_ki_track;
                                force_count      <= cal_count;
                                force_band_step  <= cal_band_step;
                                tracking         <= 1'b0;
                                use_poles        <= 1'b0;
                                kp_terms         <= cal_kp_acquire;
                                ki_terms         <= cal_ki_acquire;
                                integrate        <= cold;
                                edges            <= 4'd0;
                                timeout          <= 9'd0;
                                state_q          <= ACQUIRE;
                            end
                        end
                    end

                    WAKE: begin
                        edges    <= edge_next;
                        tdc_en   <= 1'b1;
                        listen   <= edge_next >= (refresh ? 4'(LISTEN_REFRESH) : 4'(LISTEN_PLAIN));
                        force_lo <= refresh && edge_next >= 4'(WAKE_TDC) && edge_next < 4'(FORCE_HIGH);
                        force_hi <= refresh && edge_next >= 4'(FORCE_HIGH) && edge_next < 4'(FORCE_END);
                        if (edge_next >= 4'(WAKE_DIV))
                            div_hold <= 1'b0;
                        if (refresh && dout_valid && edge_next >= 4'(REFRESH_LOW)
                                && edge_next < 4'(REFRESH_LOW + REFRESH_WORDS)) begin
                            sum_total      <= sum_total_next;
                            sum_difference <= sum_difference - 13'(dout);
                        end
                        if (refresh && dout_valid && edge_next >= 4'(REFRESH_HIGH)
                                && edge_next < 4'(REFRESH_HIGH + REFRESH_WORDS)) begin
                            sum_total      <= sum_total_next;
                            sum_difference <= sum_difference_next;
                            if (edge_next == 4'(REFRESH_HIGH + REFRESH_WORDS - 1)) begin
                                if (sum_difference_next > 0) begin
                                    set_code   <= 14'(sum_total_next) << 1;
                                    force_gain <= 14'(12'(sum_difference_next)) << 2;
                                end else
                                    flag_set <= 6'b000001;
                            end
                        end
                        if (edge_next == (refresh ? 4'(RUN_REFRESH) : 4'(RUN_PLAIN))) begin
                            run          <= !hold;
                            detect_clear <= 1'b0;
                            edges        <= 4'(RUN_DELAY);
                            timeout      <= 9'd0;
                            state_q      <= ACQUIRE;
                        end
                    end

                    ACQUIRE, TRACK, LOCKED: begin
                        if (state_q == ACQUIRE && edges < 4'(RUN_DELAY))
                            edges <= edge_next;
                        else begin
                            run          <= !hold;
                            detect_clear <= 1'b0;
                            if (state_q != LOCKED && timeout == 9'(RELOCK_LIMIT))
                                fallback();
                            else begin
                                // A held filter cannot lock, so it never times out.
                                if (state_q != LOCKED && !hold)
                                    timeout <= timeout + 9'd1;
                                if (state_q == ACQUIRE) begin
                                    if (settled) begin
                                        tracking     <= 1'b1;
                                        use_poles    <= poles_wanted;
                                        kp_terms     <= force_kp_track;
                                        ki_terms     <= force_ki_track;
                                        integrate    <= 1'b1;
                                        apply        <= 1'b1;
                                        detect_clear <= 1'b1;
                                        state_q      <= TRACK;
                                    end
                                end else if (lost) begin
                                    detect_clear <= 1'b1;
                                    tracking     <= 1'b0;
                                    use_poles    <= 1'b0;
                                    kp_terms     <= force_kp_acquire;
                                    ki_terms     <= force_ki_acquire;
                                    integrate    <= 1'b0;
                                    if (state_q == LOCKED) begin
                                        lock     <= 1'b0;
                                        flag_set <= 6'b010000;
                                        cold     <= 1'b0;
                                        timeout  <= 9'd0;
                                    end
                                    rail_count <= 7'd0;
                                    edges      <= 4'(RUN_DELAY);
                                    state_q    <= ACQUIRE;
                                end else begin
                                    if (state_q == TRACK && steady) begin
                                        lock            <= 1'b1;
                                        kept_band       <= coarse;
                                        kept_code       <= integ_code;
                                        kept_set_code   <= set_code;
                                        kept_gain       <= force_gain;
                                        kept_kp_acquire <= force_kp_acquire;
                                        kept_ki_acquire <= force_ki_acquire;
                                        kept_kp_track   <= force_kp_track;
                                        kept_ki_track   <= force_ki_track;
                                        kept_count      <= force_count;
                                        kept_band_step  <= force_band_step;
                                        valid           <= 1'b1;
                                        state_q         <= LOCKED;
                                    end

                                    // An integrator held at its rail for 64 edges moves to the next band.
                                    rail_high  <= integ_rail_high;
                                    rail_count <= band_step_due ? 7'd0 : rail_count_next;
                                    if (band_step_due) begin
                                        if (integ_rail_high && coarse != 5'd31) begin
                                            coarse    <= coarse + 5'd1;
                                            load      <= 1'b1;
                                            load_code <= code_down[12] ? 12'd0 : code_down[11:0];
                                        end else if (integ_rail_low && coarse != 5'd0) begin
                                            coarse    <= coarse - 5'd1;
                                            load      <= 1'b1;
                                            load_code <= code_up[12] ? 12'd4095 : code_up[11:0];
                                        end else
                                            flag_set <= 6'b000100;
                                    end
                                end
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    task automatic sleep();
        dco_en   <= 1'b0;
        tdc_en   <= 1'b0;
        force_lo <= 1'b0;
        force_hi <= 1'b0;
        div_hold <= 1'b1;
        lock     <= 1'b0;
        listen   <= 1'b0;
        run      <= 1'b0;
        modulate <= 1'b0;
    endtask

    // Calibration again after a time-out: the oscillator gain first, then a cold lock, which
    // also follows at once when the gain step fails. The gain step needs a converter gain
    // measured at an earlier cold lock.
    task automatic fallback();
        logic from_gain;
        from_gain = !attempt && force_gain >= 14'(GAIN_MIN);
        flag_set      <= 6'b100000;
        cal_start     <= 1'b1;
        cal_from_gain <= from_gain;
        attempt       <= from_gain;
        run           <= 1'b0;
        lock          <= 1'b0;
        detect_clear  <= 1'b1;
        cold          <= 1'b1;
        state_q       <= CALIBRATE;
    endtask

endmodule
