// Two-pole smoothing, proportional-integral filter and fine-code clamp.
module pll_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [11:0] dout,
    input  logic               dout_valid,
    input  logic        [13:0] set_code,
    input  logic        [13:0] kp,
    input  logic        [13:0] ki,
    input  logic        [2:0]  iir_k,
    input  logic        [11:0] preset_fine,
    output logic        [11:0] code,           // 6.6 fine code for this edge
    output logic               lock
);

    // SMOOTHING POLES
    // Both poles close on the converter's own edge, so the pole state is one
    // register stage ahead of the integrator and the codes.
    logic signed [15:0] error;
    logic signed [18:0] error_scaled;
    logic signed [18:0] pole1, pole2;
    logic signed [19:0] gap1, gap2;
    logic signed [23:0] scaled1, scaled2;
    logic signed [18:0] pole1_next, pole2_next;
    logic signed [3:0]  gain;
    logic               update;

    assign gain         = $signed({1'b0, iir_k});
    assign error        = 16'sd16 * $signed({{4{dout[11]}}, dout}) - $signed({2'b00, set_code});
    assign error_scaled = {error, 3'b000};

    assign gap1       = error_scaled - pole1;
    assign scaled1    = gap1 * gain;
    assign pole1_next = pole1 + 19'(scaled1 >>> 3);
    assign gap2       = pole1_next - pole2;
    assign scaled2    = gap2 * gain;
    assign pole2_next = pole2 + 19'(scaled2 >>> 3);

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
    logic signed [29:0] integ;
    logic signed [32:0] prop_product, step_product;
    logic signed [29:0] integ_next;
    logic signed [30:0] total;
    logic signed [24:0] coarse_code;
    logic               high, low;
    logic        [11:0] code_next;

    assign prop_product = pole2 * $signed({1'b0, kp});
    assign step_product = pole2 * $signed({1'b0, ki});
    assign integ_next   = integ - 30'(step_product >>> 7);
    assign total        = integ_next - 31'(prop_product >>> 3);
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
