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

    // RESET RELEASE
    // rst_n asserts the reset at once and is released through a two-flop synchroniser,
    // so the datapath leaves reset on the second REF edge after rst_n rises. Each block
    // has its own copy of the released reset, which keeps the recovery paths short.
    logic [3:0] reset_n;      // converter, poles and kp selects, ki selects and integrator, code and fine

    pll_reset_release #(.COPIES(4)) release_reset (.clk, .rst_n, .reset_n);

    // CONVERTER
    logic signed [15:0] error_next;
    logic               word_valid;

    pll_dcf converter (
        .clk, .rst_n(reset_n[0]), .listen, .d1, .c2, .p2, .t2, .set_code,
        .dout, .error, .error_next, .valid(word_valid), .flagged
    );

    assign dout_valid  = word_valid;
    assign error_valid = word_valid;

    // POLES
    // Each pole halves the sum of its state and input, rounded half to even, because
    // a floor would leave the tracking gear one sixteenth of a code off the set code.
    logic signed [15:0] pole1;
    logic               pole1_valid;
    logic signed [16:0] pole1_half, pole2_half;

    logic signed [15:0] pole2_next;

    pll_half_even pole1_step (.a(pole1), .b(error), .half(pole1_half));
    pll_half_even pole2_step (.a(pole2), .b(pole1), .half(pole2_half));

    assign pole2_next = load ? 16'sd0 : pole1_valid ? pole2_half[15:0] : pole2;

    always_ff @(posedge clk or negedge reset_n[1]) begin
        if (!reset_n[1]) begin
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
                pole1 <= pole1_half[15:0];
            pole2 <= pole2_next;
        end
    end

    // COEFFICIENT SELECTS AND PI OPERAND
    // The one-hot shift selects, the subtract bits and use_poles are decoded and registered
    // on the edge before an update, so that no decode or fan-out of the coefficient fields
    // sits in the PI stage. A new coefficient, gear or use_poles therefore acts one edge later.
    // The operand x (pole2 or the error) is registered beside pole2 and the error, once a term.
    logic                use_poles_q;
    logic [107:0]        kp_selects, ki_selects;    // four copies of 27
    logic signed [15:0]  x_next;
    logic        [95:0]  x_words;                   // kp terms, then ki terms

    pll_term_selects kp_decode (
        .clk, .rst_n(reset_n[1]), .terms(kp_terms), .selects(kp_selects)
    );
    pll_term_selects ki_decode (
        .clk, .rst_n(reset_n[2]), .terms(ki_terms), .selects(ki_selects)
    );

    assign x_next = use_poles ? pole2_next : error_next;

    always_ff @(posedge clk or negedge reset_n[1]) begin
        if (!reset_n[1])
            use_poles_q <= 1'b0;
        else
            use_poles_q <= use_poles;
    end

    // The copies are kept apart, because synthesis would otherwise merge them.
    for (genvar t = 0; t < 6; t++) begin : operand
        (* keep *)
        always_ff @(posedge clk or negedge reset_n[t < 3 ? 1 : 2]) begin
            if (!reset_n[t < 3 ? 1 : 2])
                x_words[16*t +: 16] <= 16'd0;
            else
                x_words[16*t +: 16] <= x_next;
        end
    end

    // PI INPUT
    logic update;

    assign update = run && (use_poles_q ? pole2_valid : error_valid);

    // PROPORTIONAL AND INTEGRAL SUMS
    // The integrator holds the code in units of 2^-20 fine units, and x is in 1/16 codes,
    // so a term 2^(power-16) of ki adds x 2^power. The proportional sum is formed in
    // 2^-12 fine units, where a term 2^(power-8) of kp adds x 2^power; the integrator's
    // eight bits below that unit cannot carry into it, because no kp term reaches them.
    // Both sums fit 32 bits, because an error of 16 DOUT - set_code stays above -18671.
    logic [25:0]        integ;
    logic signed [31:0] proportional_sum, integral_sum;

    logic [31:0] proportional_save, proportional_carry, integral_save, integral_carry;
    logic        proportional_in, integral_in;

    pll_shift_sum proportional (
        .x(x_words[47:0]), .selects(kp_selects), .base({14'd0, integ[25:8]}),
        .sum(proportional_save), .carry(proportional_carry), .carry_in(proportional_in)
    );

    pll_shift_sum integral (
        .x(x_words[95:48]), .selects(ki_selects), .base({6'd0, integ}),
        .sum(integral_save), .carry(integral_carry), .carry_in(integral_in)
    );

    pll_prefix_adder #(.WIDTH(32)) integral_adder (
        .a(integral_save), .b(integral_carry), .carry_in(integral_in), .sum(integral_sum)
    );

    // The bits above the code are summed for both carries out of the code, and the clamp
    // is detected on both results, so that only a select follows the code's carry.
    logic        code_carry;
    logic [13:0] above_plain, above_carried;
    logic [18:0] below;

    pll_prefix_adder #(.WIDTH(19)) code_adder (
        .a({1'b0, proportional_save[17:0]}), .b({1'b0, proportional_carry[17:0]}), .carry_in(proportional_in),
        .sum(below)
    );
    pll_prefix_adder #(.WIDTH(14)) above_adder (
        .a(proportional_save[31:18]), .b(proportional_carry[31:18]), .carry_in(1'b0), .sum(above_plain)
    );
    pll_prefix_adder #(.WIDTH(14)) above_carried_adder (
        .a(proportional_save[31:18]), .b(proportional_carry[31:18]), .carry_in(1'b1), .sum(above_carried)
    );

    // The units are likewise summed for both carries out of the fraction, and both are
    // decoded to the thermometer beside the fraction's carry.
    logic       fraction_carry;
    logic [5:0] units_plain, units_carried;
    logic [12:0] fraction;

    pll_prefix_adder #(.WIDTH(13)) fraction_adder (
        .a({1'b0, proportional_save[11:0]}), .b({1'b0, proportional_carry[11:0]}), .carry_in(proportional_in),
        .sum(fraction)
    );
    pll_prefix_adder #(.WIDTH(6)) units_adder (
        .a(proportional_save[17:12]), .b(proportional_carry[17:12]), .carry_in(1'b0), .sum(units_plain)
    );
    pll_prefix_adder #(.WIDTH(6)) units_carried_adder (
        .a(proportional_save[17:12]), .b(proportional_carry[17:12]), .carry_in(1'b1), .sum(units_carried)
    );

    assign fraction_carry   = fraction[12];
    assign code_carry       = below[18];
    assign proportional_sum = {code_carry ? above_carried : above_plain, below[17:0]};

    // CODE CLAMP
    logic        code_low, code_high;
    logic [11:0] code_next;

    logic low_plain, low_carried, high_plain, high_carried;

    assign low_plain    = above_plain[13];
    assign low_carried  = above_carried[13];
    assign high_plain   = !above_plain[13] && |above_plain[12:0];
    assign high_carried = !above_carried[13] && |above_carried[12:0];
    assign code_low     = code_carry ? low_carried : low_plain;
    assign code_high    = code_carry ? high_carried : high_plain;
    assign code_next = code_low ? 12'd0 : code_high ? 12'd4095 : proportional_sum[17:6];

    // INTEGRATOR
    // The integrator clamps at its own rails, 0 and the 6.6 code 4095. In acquisition it
    // does not move at all while this update clamps the code.
    logic        integ_low, integ_high, integ_zero, integ_take;
    logic [25:0] integ_next;

    assign integ_low  = integral_sum[31];
    assign integ_high = !integral_sum[31] && (|integral_sum[30:26] || &integral_sum[25:14]);
    assign integ_zero = integral_sum == 32'sd0;
    assign integ_next = integ_low ? 26'd0 : integ_high ? {12'd4095, 14'd0} : integral_sum[25:0];
    assign integ_take = update && integrate && (tracking || !(code_low || code_high));

    assign integ_code = integ[25:14];

    always_ff @(posedge clk or negedge reset_n[2]) begin
        if (!reset_n[2]) begin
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
    // follows the PI sum. The integer part takes effect at once, the fraction one edge
    // later. The thermometer of an update is decoded from the unclamped units while the
    // clamp is detected, and the clamp then picks the rail's word.
    logic [5:0]  residue;
    logic [6:0]  accumulated;
    logic        carry;
    logic [63:0] fine_update, fine_hold, fine_load;

    pll_prefix_adder #(.WIDTH(7)) modulator (
        .a({1'b0, residue}), .b({1'b0, code[5:0]}), .carry_in(1'b0), .sum(accumulated)
    );

    assign carry = accumulated[6];

    for (genvar k = 0; k < 64; k++) begin : decode
        logic unclamped, unclamped_plain, unclamped_carried;

        assign unclamped_plain   = units_plain > 6'(k) || (units_plain == 6'(k) && carry);
        assign unclamped_carried = units_carried > 6'(k) || (units_carried == 6'(k) && carry);
        assign unclamped         = fraction_carry ? unclamped_carried : unclamped_plain;
        assign fine_update[k] = code_high ? k < 63 || carry : code_low ? k == 0 && carry : unclamped;
        assign fine_hold[k]   = code[11:6] > 6'(k) || (code[11:6] == 6'(k) && carry);
        assign fine_load[k]   = load_code[11:6] > 6'(k);
    end

    always_ff @(posedge clk or negedge reset_n[3]) begin
        if (!reset_n[3]) begin
            code    <= 12'd2048;
            residue <= 6'd0;
            fine    <= {32'd0, {32{1'b1}}};
        end else begin
            if (load)
                code <= load_code;
            else if (update)
                code <= code_next;
            if (load)
                residue <= 6'd0;
            else if (modulate)
                residue <= accumulated[5:0];
            if (modulate)
                fine <= load ? fine_load : update ? fine_update : fine_hold;
        end
    end

endmodule

// Reset asserted with rst_n and released on the second clock edge after it, in several copies.
module pll_reset_release #(
    parameter int COPIES = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    output logic [COPIES-1:0] reset_n
);

    logic first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            first <= 1'b0;
        else
            first <= 1'b1;
    end

    // The copies are kept apart, because synthesis would otherwise merge them into one flop.
    for (genvar c = 0; c < COPIES; c++) begin : copies
        (* keep *)
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                reset_n[c] <= 1'b0;
            else
                reset_n[c] <= first;
        end
    end

endmodule

// One-hot shift selects of a coefficient field, registered in four copies.
module pll_term_selects (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [17:0]  terms,        // three {enable, negative, power[3:0]}
    output logic [107:0] selects       // per copy and term: subtract, coarse[3:0], fine[3:0]
);

    // Each shift is taken in two one-hot steps: power[3:2] picks a shift by 0, 4, 8 or 12,
    // power[1:0] a further 0 to 3.
    logic [26:0] decoded;

    for (genvar t = 0; t < 3; t++) begin : term
        logic [3:0] coarse_select, fine_select;

        for (genvar k = 0; k < 4; k++) begin : selects
            assign coarse_select[k] = terms[6*t+5] && terms[6*t+3:6*t+2] == 2'(k);
            assign fine_select[k]   = terms[6*t+1:6*t] == 2'(k);
        end

        assign decoded[9*t +: 9] = {terms[6*t+5] && !terms[6*t+4], coarse_select, fine_select};
    end

    // Each copy drives one byte of the shifted words. The copies are kept apart, because
    // synthesis would otherwise merge them and buffer the fan-out back into the PI stage.
    for (genvar c = 0; c < 4; c++) begin : copies
        (* keep *)
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                selects[27*c +: 27] <= '0;
            else
                selects[27*c +: 27] <= decoded;
        end
    end

endmodule

// Base minus x times a coefficient of up to three signed powers of two, each selected one-hot, in carry-save form.
module pll_shift_sum (
    input  logic        [47:0]  x,           // one copy of x a term
    input  logic        [107:0] selects,     // from pll_term_selects
    input  logic        [31:0]  base,
    output logic        [31:0]  sum,         // base - x coefficient = sum + carry + carry_in
    output logic        [31:0]  carry,
    output logic                carry_in
);

    // SHIFTED TERMS
    // A positive term is subtracted as its complement plus one, the one entering a free
    // carry bit.
    logic [95:0] operands;      // three 32-bit words
    logic [2:0]  subtract;

    for (genvar t = 0; t < 3; t++) begin : term
        logic [31:0] x_wide, coarse, shifted;

        assign x_wide      = 32'(signed'(x[16*t +: 16]));
        assign subtract[t] = selects[9*t + 8];

        // Byte c of the word takes its selects from copy c.
        always_comb begin
            for (int i = 0; i < 32; i++) begin
                logic [8:0] copy;

                copy = selects[27*(i/8) + 9*t +: 9];
                coarse[i] = 1'b0;
                for (int k = 0; k < 4; k++)
                    coarse[i] = coarse[i] | (copy[4+k] && i >= 4*k && x_wide[i >= 4*k ? i-4*k : 0]);
            end
            for (int i = 0; i < 32; i++) begin
                logic [8:0] copy;

                copy = selects[27*(i/8) + 9*t +: 9];
                shifted[i] = 1'b0;
                for (int k = 0; k < 4; k++)
                    shifted[i] = shifted[i] | (copy[k] && i >= k && coarse[i >= k ? i-k : 0]);
                shifted[i] = shifted[i] ^ copy[8];
            end
        end

        assign operands[32*t +: 32] = shifted;
    end

    // CARRY-SAVE ROWS
    logic [31:0] sum1, carry1;

    pll_carry_save #(.WIDTH(32)) row1 (
        .a(base), .b(operands[31:0]), .c(operands[63:32]), .carry_in(subtract[0]), .sum(sum1), .carry(carry1)
    );
    pll_carry_save #(.WIDTH(32)) row2 (
        .a(sum1), .b(carry1), .c(operands[95:64]), .carry_in(subtract[1]), .sum(sum), .carry(carry)
    );

    assign carry_in = subtract[2];

endmodule

// (a + b) / 2 rounded half to even, with the rounding one entering the adder's carry-in.
module pll_half_even (
    input  logic signed [15:0] a,
    input  logic signed [15:0] b,
    output logic signed [16:0] half       // bit 16 repeats the sign
);

    // The sum is odd with bit 1 set exactly when a tie rounds up.
    logic        round_up;
    logic [16:0] total;

    assign round_up = (a[0] ^ b[0]) & (a[1] ^ b[1] ^ (a[0] & b[0]));

    pll_prefix_adder #(.WIDTH(17)) adder (
        .a({a[15], a}), .b({b[15], b}), .carry_in(round_up), .sum(total)
    );

    assign half = {total[16], total[16:1]};

endmodule
