// Converter words: capture, ring-phase table with the toggle check, cancellation filter and phase error.
module pll_dcf (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               listen,        // words of this edge count; low clears the history
    input  logic        [4:0]  d1,
    input  logic        [2:0]  c2,
    input  logic        [8:0]  p2,
    input  logic               t2,            // stage-2 toggle, sampled with c2 and p2
    input  logic        [13:0] set_code,      // 1/16 codes
    output logic        [9:0]  dout,          // DOUT modulo 1024
    output logic signed [15:0] error,         // 16 DOUT - set_code
    output logic signed [15:0] error_next,    // what error takes on the coming edge
    output logic               valid,
    output logic               flagged        // stage-2 words disagree away from the counter's edge
);

    // CAPTURE
    // The words settle late in the cycle, so nothing but these flops sits on their path.
    logic [4:0] d1_q;
    logic [2:0] c2_q;
    logic [8:0] p2_q;
    logic       t2_q, listen_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1_q     <= 5'd0;
            c2_q     <= 3'd0;
            p2_q     <= 9'd0;
            t2_q     <= 1'b0;
            listen_q <= 1'b0;
        end else begin
            d1_q     <= d1;
            c2_q     <= c2;
            p2_q     <= p2;
            t2_q     <= t2;
            listen_q <= listen;
        end
    end

    // RING PHASE
    // Ring 2 can stop while node 0 is mid-swing, after node 1 has crossed its threshold.
    // Such a word is read with node 0 switched (index 2 or 11), so that the counter check
    // below sees it. The two words are caught beside the table, not ahead of it.
    logic [8:0] thermometer;
    logic       late_rise, late_fall;

    assign thermometer = p2_q ^ 9'b010101010;
    assign late_rise   = thermometer == 9'b000000010;
    assign late_fall   = thermometer == 9'b111111101;

    // Ones of the thermometer by full adders
    logic [2:0] group_sum, group_carry;
    logic       pair_sum, pair_carry, twos_sum, twos_carry, fours_carry;
    logic [3:0] ones;

    for (genvar g = 0; g < 3; g++) begin : groups
        assign group_sum[g]   = thermometer[3*g] ^ thermometer[3*g+1] ^ thermometer[3*g+2];
        assign group_carry[g] = (thermometer[3*g] & thermometer[3*g+1]) | (thermometer[3*g] & thermometer[3*g+2])
                              | (thermometer[3*g+1] & thermometer[3*g+2]);
    end
    assign pair_sum    = group_sum[0] ^ group_sum[1] ^ group_sum[2];
    assign pair_carry  = (group_sum[0] & group_sum[1]) | (group_sum[0] & group_sum[2]) | (group_sum[1] & group_sum[2]);
    assign twos_sum    = group_carry[0] ^ group_carry[1] ^ group_carry[2];
    assign twos_carry  = (group_carry[0] & group_carry[1]) | (group_carry[0] & group_carry[2])
                       | (group_carry[1] & group_carry[2]);
    assign fours_carry = twos_sum & pair_carry;
    assign ones        = {twos_carry & fours_carry, twos_carry ^ fours_carry, twos_sum ^ pair_carry, pair_sum};

    // Phase 0..17 after the counter's edge: index 1 reads 0 and index 0 closes the count at 17.
    logic [4:0] phase;
    logic       phase0;       // node 0 as read, switched in the two late words

    assign phase  = late_rise ? 5'd1 : late_fall ? 5'd10
                  : thermometer[0] ? {1'b0, ones} - 5'd1 : 5'd17 - {1'b0, ones};
    assign phase0 = p2_q[0] ^ (late_rise || late_fall);

    // COUNTER CHECK
    // A consistent word has c2[0] ^ toggle equal to the phase-0 bit. Next to the
    // counter's edge a mismatch means the counter is one short (indices 1 to 3)
    // or one ahead (17 and 0). Just after node 0 falls (10 to 12) only the toggle
    // is late and the counter stands. Anywhere else it is flagged and the counter kept.
    logic       mismatch, after_edge, before_edge, after_fall;
    logic [2:0] count;
    logic       suspect;

    assign mismatch    = (c2_q[0] ^ t2_q) != phase0;
    assign after_edge  = late_rise || (!late_fall && thermometer[0] && ones >= 4'd1 && ones <= 4'd3);
    assign before_edge = !late_rise && !late_fall && !thermometer[0] && ones <= 4'd1;
    assign after_fall  = late_fall || (!late_rise && !thermometer[0] && ones >= 4'd6 && ones <= 4'd8);

    always_comb begin
        count   = c2_q;
        suspect = 1'b0;
        if (mismatch) begin
            if (after_edge)
                count = c2_q + 3'd1;
            else if (before_edge)
                count = c2_q - 3'd1;
            else if (!after_fall)
                suspect = 1'b1;
        end
    end

    // HISTORY
    // total = 18 count + phase is the stage-2 phase modulo 144. The history keeps the
    // previous stage-1 count, the previous total and its sum with the previous D2,
    // so that DOUT = 18 D1 - total - 144 behind + (previous total + previous D2).
    logic [4:0] count_last, phase_last;
    logic [2:0] stage2_last;
    logic [7:0] total_last, total;
    logic [8:0] history, history_next;    // previous total + previous D2
    logic [1:0] depth;                    // earlier samples held, up to two
    logic [4:0] first;                    // D1
    logic       behind;                   // total below the previous total, so D2 wraps

    pll_prefix_adder #(.WIDTH(5)) stage1_step (
        .a(d1_q), .b(~count_last), .carry_in(1'b1), .sum(first)
    );

    // Phase is below 18, so count and phase compare like the totals.
    logic [8:0] total_step;

    pll_prefix_adder #(.WIDTH(9)) compare (
        .a({1'b0, count, phase}), .b({1'b1, ~stage2_last, ~phase_last}), .carry_in(1'b1), .sum(total_step)
    );
    assign behind = total_step[8];

    // total = 18 count + phase
    logic [7:0] total_sum, total_carry;

    pll_carry_save #(.WIDTH(8)) total_tree (
        .a({1'b0, count, 4'd0}), .b({4'd0, count, 1'b0}), .c({3'd0, phase}), .carry_in(1'b0),
        .sum(total_sum), .carry(total_carry)
    );
    pll_prefix_adder #(.WIDTH(8)) total_adder (
        .a(total_sum), .b(total_carry), .carry_in(1'b0), .sum(total)
    );

    // Next history: total + D2 = 36 count + 2 phase - previous total + 144 behind, within 0..286.
    // It is summed for both values of behind, which settles last, and picked after.
    logic [8:0] history_sum1, history_carry1, history_sum2, history_carry2, history_sum3, history_carry3;
    logic [8:0] history_ahead, history_behind;

    pll_carry_save #(.WIDTH(9)) history_tree1 (
        .a({1'b0, count, 5'd0}), .b({4'd0, count, 2'd0}), .c({3'd0, phase, 1'b0}), .carry_in(1'b0),
        .sum(history_sum1), .carry(history_carry1)
    );
    pll_carry_save #(.WIDTH(9)) history_tree2 (
        .a(history_sum1), .b(history_carry1), .c({1'b1, ~total_last}), .carry_in(1'b1),
        .sum(history_sum2), .carry(history_carry2)
    );
    pll_prefix_adder #(.WIDTH(9)) history_adder (
        .a(history_sum2), .b(history_carry2), .carry_in(1'b0), .sum(history_ahead)
    );
    pll_carry_save #(.WIDTH(9)) history_wrap_tree (
        .a(history_sum2), .b(history_carry2), .c(9'd144), .carry_in(1'b0),
        .sum(history_sum3), .carry(history_carry3)
    );
    pll_prefix_adder #(.WIDTH(9)) history_wrap_adder (
        .a(history_sum3), .b(history_carry3), .carry_in(1'b0), .sum(history_behind)
    );
    assign history_next = behind ? history_behind : history_ahead;

    // DCF WORD AND ERROR
    // Both sums are formed from the same operands, DOUT modulo 2048 and the error modulo
    // 65536. Each subtrahend enters inverted, and the ones and the borrows of the inversions
    // are gathered into one constant. Each is summed for both values of behind, which
    // settles last, and picked after.
    logic [10:0] dout_ahead, dout_behind, dout_full;
    logic [15:0] error_ahead, error_behind, error_full;

    pll_dcf_sum #(.WIDTH(11), .SHIFT(0), .CONSTANT(11'd1891)) dout_sum (
        .first, .count, .phase, .history, .offset(11'd0), .total(dout_ahead)
    );
    pll_dcf_sum #(.WIDTH(11), .SHIFT(0), .CONSTANT(11'd1747)) dout_wrap_sum (
        .first, .count, .phase, .history, .offset(11'd0), .total(dout_behind)
    );
    pll_dcf_sum #(.WIDTH(16), .SHIFT(4), .CONSTANT(16'd46641)) error_sum (
        .first, .count, .phase, .history, .offset({2'b00, ~set_code}), .total(error_ahead)
    );
    pll_dcf_sum #(.WIDTH(16), .SHIFT(4), .CONSTANT(16'd44337)) error_wrap_sum (
        .first, .count, .phase, .history, .offset({2'b00, ~set_code}), .total(error_behind)
    );

    assign dout_full  = behind ? dout_behind : dout_ahead;
    assign error_full = behind ? error_behind : error_ahead;
    assign error_next = listen_q && depth == 2'd2 ? error_full : error;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_last  <= 5'd0;
            stage2_last <= 3'd0;
            phase_last  <= 5'd0;
            total_last  <= 8'd0;
            history     <= 9'd0;
            depth       <= 2'd0;
            valid       <= 1'b0;
            flagged     <= 1'b0;
            dout        <= 10'd0;
            error       <= 16'sd0;
        end else begin
            valid   <= listen_q && depth == 2'd2;
            flagged <= listen_q && suspect;
            if (listen_q) begin
                count_last  <= d1_q;
                stage2_last <= count;
                phase_last  <= phase;
                total_last  <= total;
                history     <= history_next;
                if (depth != 2'd2)
                    depth <= depth + 2'd1;
            end else begin
                depth <= 2'd0;
            end
            if (listen_q && depth == 2'd2) begin
                dout  <= dout_full[9:0];
                error <= error_next;
            end
        end
    end

endmodule

// Scaled DCF word plus an offset and a constant, (18 D1 - total + history) 2^SHIFT + offset, modulo 2^WIDTH.
module pll_dcf_sum #(
    parameter int              WIDTH = 11,
    parameter int              SHIFT = 0,
    parameter logic [WIDTH-1:0] CONSTANT = '0           // ones and borrows of the inverted operands, and the wrap
) (
    input  logic [4:0]       first,
    input  logic [2:0]       count,
    input  logic [4:0]       phase,
    input  logic [8:0]       history,
    input  logic [WIDTH-1:0] offset,
    output logic [WIDTH-1:0] total
);

    logic [WIDTH-1:0] first_16, first_2, history_word, count_16, count_2, phase_word, constant;
    logic [2:0]       count_inverted;
    logic [4:0]       phase_inverted;

    assign count_inverted = ~count;
    assign phase_inverted = ~phase;

    assign first_16     = WIDTH'({first, 4'd0}) << SHIFT;
    assign first_2      = WIDTH'({first, 1'd0}) << SHIFT;
    assign history_word = WIDTH'(history) << SHIFT;
    assign count_16     = WIDTH'({count_inverted, 4'd0}) << SHIFT;
    assign count_2      = WIDTH'({count_inverted, 1'd0}) << SHIFT;
    assign phase_word   = WIDTH'(phase_inverted) << SHIFT;
    assign constant     = CONSTANT;

    // CARRY-SAVE TREE
    // The operands from the history and the register port are reduced first, so that the
    // decoded count and phase pass three rows only.
    logic [WIDTH-1:0] sum1, carry1, sum2, carry2, sum3, carry3, sum4, carry4, sum5, carry5, sum6, carry6;

    pll_carry_save #(.WIDTH(WIDTH)) row1 (
        .a(first_16), .b(first_2), .c(history_word), .carry_in(1'b0), .sum(sum1), .carry(carry1)
    );
    pll_carry_save #(.WIDTH(WIDTH)) row2 (
        .a(sum1), .b(carry1), .c(offset), .carry_in(1'b0), .sum(sum2), .carry(carry2)
    );
    pll_carry_save #(.WIDTH(WIDTH)) row3 (
        .a(sum2), .b(carry2), .c(count_16), .carry_in(1'b0), .sum(sum3), .carry(carry3)
    );
    pll_carry_save #(.WIDTH(WIDTH)) row4 (
        .a(count_2), .b(phase_word), .c(constant), .carry_in(1'b0), .sum(sum4), .carry(carry4)
    );
    pll_carry_save #(.WIDTH(WIDTH)) row5 (
        .a(sum3), .b(carry3), .c(sum4), .carry_in(1'b0), .sum(sum5), .carry(carry5)
    );
    pll_carry_save #(.WIDTH(WIDTH)) row6 (
        .a(sum5), .b(carry5), .c(carry4), .carry_in(1'b0), .sum(sum6), .carry(carry6)
    );

    pll_prefix_adder #(.WIDTH(WIDTH)) adder (
        .a(sum6), .b(carry6), .carry_in(1'b0), .sum(total)
    );

endmodule
