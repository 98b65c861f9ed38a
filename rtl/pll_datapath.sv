// Loop datapath: converter words to phase error, two poles, PI filter, delta-sigma and fine thermometer.
module pll_datapath (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [4:0]  d1,
    input  logic        [2:0]  c2,
    input  logic        [8:0]  p2,
    input  logic               t2,
    input  logic               listen,
    input  logic        [13:0] set_code,         // 1/16 codes
    input  logic               use_poles,
    input  logic               tracking,
    input  logic        [17:0] kp_terms,
    input  logic        [17:0] ki_terms,
    input  logic               run,
    input  logic               integrate,
    input  logic               load,
    input  logic        [11:0] load_code,        // 6.6 fine code
    input  logic               modulate,
    output logic        [9:0]  dout,
    output logic               dout_valid,
    output logic signed [15:0] error,            // 1/16 codes
    output logic               error_valid,
    output logic signed [15:0] pole2,            // 1/16 codes
    output logic               pole2_valid,
    output logic        [11:0] code,
    output logic        [11:0] integ_code,
    output logic               integ_rail_high,
    output logic               integ_rail_low,
    output logic               flagged,
    output logic        [63:0] fine
);

    // CONVERTER
    logic word_valid;

    pll_dcf converter (
        .clk, .rst_n, .listen, .d1, .c2, .p2, .t2, .set_code,
        .dout, .error, .valid(word_valid), .flagged
    );

    assign dout_valid  = word_valid;
    assign error_valid = word_valid;

    // POLES
    // Each pole halves the sum of its state and input, rounded half to even, because
    // a floor would leave the tracking gear one sixteenth of a code off the set code.
    logic signed [15:0] pole1;
    logic               pole1_valid;
    logic signed [16:0] pole1_sum, pole2_sum;

    assign pole1_sum = 17'(pole1) + 17'(error);
    assign pole2_sum = 17'(pole2) + 17'(pole1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pole1       <= 16'sd0;
            pole2       <= 16'sd0;
            pole1_valid <= 1'b0;
            pole2_valid <= 1'b0;
        end else if (load) begin
            pole1       <= 16'sd0;
            pole2       <= 16'sd0;
            pole1_valid <= 1'b0;
            pole2_valid <= 1'b0;
        end else begin
            pole1_valid <= error_valid;
            pole2_valid <= pole1_valid;
            if (error_valid)
                pole1 <= 16'((pole1_sum + 17'(pole1_sum[0] & pole1_sum[1])) >>> 1);
            if (pole1_valid)
                pole2 <= 16'((pole2_sum + 17'(pole2_sum[0] & pole2_sum[1])) >>> 1);
        end
    end

    // PI INPUT
    logic signed [15:0] x;
    logic               update;

    assign x      = use_poles ? pole2 : error;
    assign update = run && (use_poles ? pole2_valid : error_valid);

    // PROPORTIONAL AND INTEGRAL SUMS
    // The integrator holds the code in units of 2^-20 fine units, and x is in 1/16 codes,
    // so a term 2^(power-16) of ki adds x 2^power. The proportional sum is formed in
    // 2^-12 fine units, where a term 2^(power-8) of kp adds x 2^power; the integrator's
    // eight bits below that unit cannot carry into it, because no kp term reaches them.
    logic [25:0]        integ;
    logic signed [32:0] proportional_sum, integral_sum;

    pll_shift_sum proportional (
        .x, .terms(kp_terms), .base({15'd0, integ[25:8]}), .total(proportional_sum)
    );

    pll_shift_sum integral (
        .x, .terms(ki_terms), .base({7'd0, integ}), .total(integral_sum)
    );

    // CODE CLAMP
    logic        code_low, code_high;
    logic [11:0] code_next;

    assign code_low  = proportional_sum[32];
    assign code_high = !proportional_sum[32] && |proportional_sum[31:18];
    assign code_next = code_low ? 12'd0 : code_high ? 12'd4095 : proportional_sum[17:6];

    // INTEGRATOR
    // The integrator clamps at its own rails, 0 and the 6.6 code 4095. In acquisition it
    // does not move at all while this update clamps the code.
    logic        integ_low, integ_high, integ_zero, integ_take;
    logic [25:0] integ_next;

    assign integ_low  = integral_sum[32];
    assign integ_high = !integral_sum[32] && (|integral_sum[31:26] || &integral_sum[25:14]);
    assign integ_zero = integral_sum == 33'sd0;
    assign integ_next = integ_low ? 26'd0 : integ_high ? {12'd4095, 14'd0} : integral_sum[25:0];
    assign integ_take = update && integrate && (tracking || !(code_low || code_high));

    assign integ_code = integ[25:14];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ           <= {12'd2048, 14'd0};
            integ_rail_high <= 1'b0;
            integ_rail_low  <= 1'b0;
        end else if (load) begin
            integ           <= {load_code, 14'd0};
            integ_rail_high <= load_code == 12'd4095;
            integ_rail_low  <= load_code == 12'd0;
        end else if (integ_take) begin
            integ           <= integ_next;
            integ_rail_high <= integ_high;
            integ_rail_low  <= integ_low || integ_zero;
        end
    end

    // CODE, DELTA-SIGMA AND THERMOMETER
    // The carry comes from the fraction in force before this edge, so no carry chain
    // follows the PI sum. The integer part takes effect at once, the fraction one edge later.
    logic [11:0] code_d;
    logic [5:0]  residue;
    logic [6:0]  accumulated;
    logic        carry;
    logic [63:0] below, at;

    assign code_d      = load ? load_code : update ? code_next : code;
    assign accumulated = {1'b0, residue} + {1'b0, code[5:0]};
    assign carry       = accumulated[6] && !load;

    for (genvar k = 0; k < 64; k++) begin : decode
        assign below[k] = code_d[11:6] > 6'(k);
        assign at[k]    = code_d[11:6] == 6'(k);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code    <= 12'd2048;
            residue <= 6'd0;
            fine    <= {32'd0, {32{1'b1}}};
        end else begin
            code <= code_d;
            if (load)
                residue <= 6'd0;
            else if (modulate)
                residue <= accumulated[5:0];
            if (modulate)
                fine <= below | (at & {64{carry}});
        end
    end

endmodule

// Base minus x times a coefficient of up to three signed powers of two, each selected one-hot.
module pll_shift_sum (
    input  logic signed [15:0] x,
    input  logic        [17:0] terms,      // three {enable, negative, power[3:0]}
    input  logic        [32:0] base,
    output logic signed [32:0] total
);

    // SHIFTED TERMS
    // A positive term is subtracted as its complement plus one, the one entering a free carry bit.
    logic [32:0] extended;
    logic [98:0] operands;      // three 33-bit words
    logic [2:0]  subtract;

    assign extended = 33'(x);

    for (genvar t = 0; t < 3; t++) begin : term
        logic [15:0] select;
        logic [32:0] shifted;

        assign subtract[t] = terms[6*t+5] && !terms[6*t+4];
        for (genvar k = 0; k < 16; k++) begin : powers
            assign select[k] = terms[6*t+5] && terms[6*t+3:6*t] == 4'(k);
        end
        for (genvar j = 0; j < 33; j++) begin : bits
            logic [15:0] picked;
            for (genvar k = 0; k < 16; k++) begin : powers
                if (k <= j) begin : reach
                    assign picked[k] = select[k] && extended[j-k];
                end else begin : short
                    assign picked[k] = 1'b0;
                end
            end
            assign shifted[j] = |picked;
        end
        assign operands[33*t +: 33] = shifted ^ {33{subtract[t]}};
    end

    // CARRY-SAVE AND PREFIX SUM
    logic [32:0] sum1, carry1, sum2, carry2;

    pll_carry_save #(.WIDTH(33)) row1 (
        .a(base), .b(operands[32:0]), .c(operands[65:33]), .carry_in(subtract[0]), .sum(sum1), .carry(carry1)
    );
    pll_carry_save #(.WIDTH(33)) row2 (
        .a(sum1), .b(carry1), .c(operands[98:66]), .carry_in(subtract[1]), .sum(sum2), .carry(carry2)
    );
    pll_prefix_adder #(.WIDTH(33)) adder (
        .a(sum2), .b(carry2), .carry_in(subtract[2]), .sum(total)
    );

endmodule
