// Two-pole smoothing, proportional-integral filter and fine-code clamp.
module pll_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [4:0]  first,
    input  logic        [7:0]  second,
    input  logic        [7:0]  second_last,
    input  logic               dout_valid,
    input  logic        [13:0] set_code,
    input  logic        [13:0] kp,
    input  logic        [13:0] ki,
    input  logic        [3:0]  iir_k,          // 0 to 8; 8 passes the input through
    input  logic        [11:0] preset_fine,
    output logic        [11:0] code,           // 6.6 fine code for this edge
    output logic               lock
);

    // SMOOTHING POLES
    // Both poles close on the converter's own edge, so the pole state is one
    // register stage ahead of the integrator and the codes. Each update
    // y + ((t - y) * k >>> 3) is summed as ((8 - k) * y + k * t) >>> 3, which is
    // the same number. The first pole takes 8 * k * x with the cancellation sum
    // DOUT = 18 * D1 - D2 + D2(n-1) and the set code spread into its own
    // product terms, so that one carry chain closes the whole first pole.
    logic signed [18:0] pole1, pole2;
    logic signed [24:0] sum1, sum2;
    logic signed [18:0] pole1_next, pole2_next;
    logic signed [4:0]  gain, keep;
    logic        [15:0] gain_first;   // 128 * 18 * k
    logic        [10:0] gain_second;  // 128 * k
    logic        [6:0]  gain_set;     // 8 * k
    logic               update;

    assign gain        = $signed({1'b0, iir_k});
    assign keep        = 5'sd8 - gain;
    assign gain_first  = {1'b0, iir_k, 11'd0} + {4'd0, iir_k, 8'd0};
    assign gain_second = {iir_k, 7'd0};
    assign gain_set    = {iir_k, 3'd0};

    assign sum1 = pole1 * keep
                + $signed({1'b0, first}) * $signed({1'b0, gain_first})
                - $signed({1'b0, second}) * $signed({1'b0, gain_second})
                + $signed({1'b0, second_last}) * $signed({1'b0, gain_second})
                - $signed({1'b0, set_code}) * $signed({1'b0, gain_set});
    assign pole1_next = 19'(sum1 >>> 3);
    assign sum2       = pole2 * keep + pole1_next * gain;
    assign pole2_next = 19'(sum2 >>> 3);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pole1  <= 19'sd0;
            pole2  <= 19'sd0;
            update <= 1'b0;
        end else begin
            update <= dout_valid;
            if (dout_valid) begin
                pole1 <= pole1_next;
                pole2 <= pole2_next;
            end
        end
    end

    // PROPORTIONAL AND INTEGRAL PATHS
    // total = integ - (y2 * ki >>> 7) - (y2 * kp >>> 3) is formed as one sum at
    // 128 times its size: the floors are replaced by the low bits of the two
    // products, which come from small multipliers, so the whole sum needs a
    // single carry chain and the shift by 7 is exact.
    logic signed [29:0] integ;
    logic        [18:0] gain_total;     // 16 * kp + ki
    logic        [2:0]  prop_residue;   // y2 * kp mod 8
    logic        [6:0]  step_residue;   // y2 * ki mod 128
    logic signed [37:0] scaled_total, scaled_integ;
    logic signed [29:0] integ_next;
    logic signed [30:0] total;
    logic signed [24:0] coarse_code;
    logic               high, low;
    logic        [11:0] code_next;

    assign gain_total   = {1'b0, kp, 4'd0} + {5'd0, ki};
    assign prop_residue = 3'(pole2[2:0] * kp[2:0]);
    assign step_residue = 7'(pole2[6:0] * ki[6:0]);

    assign scaled_total = $signed({integ, 7'd0})
                        - pole2 * $signed({1'b0, gain_total})
                        + $signed({31'd0, prop_residue, 4'd0})
                        + $signed({31'd0, step_residue});
    assign scaled_integ = $signed({integ, 7'd0})
                        - pole2 * $signed({1'b0, ki})
                        + $signed({31'd0, step_residue});
    assign total        = 31'(scaled_total >>> 7);
    assign integ_next   = 30'(scaled_integ >>> 7);
    assign coarse_code  = 25'(total >>> 6);
    assign low          = coarse_code < 0;
    assign high         = coarse_code > 25'sd4095;
    assign code_next    = low ? 12'd0 : high ? 12'd4095 : coarse_code[11:0];

    logic [11:0] code_held;
    logic        integ_enable;

    assign code         = update ? code_next : code_held;
    assign integ_enable = update && !low && !high;

    pll_preset_reg #(.WIDTH(30)) integ_reg (
        .clk, .rst_n, .preset({12'd0, preset_fine, 6'd0}),
        .enable(integ_enable), .d(integ_next), .q(integ)
    );

    pll_preset_reg #(.WIDTH(12)) code_reg (
        .clk, .rst_n, .preset(preset_fine),
        .enable(update), .d(code_next), .q(code_held)
    );

    // LOCK DETECTION
    logic [6:0] quiet;  // consecutive updates with |y2| under one code

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet <= 7'd0;
            lock  <= 1'b0;
        end else if (update) begin
            if (pole2 > -19'sd128 && pole2 < 19'sd128) begin
                if (quiet != 7'd64)
                    quiet <= quiet + 7'd1;
                if (quiet == 7'd63)
                    lock <= 1'b1;
            end else begin
                quiet <= 7'd0;
            end
        end
    end

endmodule
