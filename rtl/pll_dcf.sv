// Stage differences of the two-stage ring converter for its cancellation filter.
module pll_dcf (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               standby,
    input  logic        [4:0]  d1,
    input  logic        [2:0]  c2,
    input  logic        [8:0]  p2,
    input  logic               toggle,        // stage-2 toggle, sampled with c2 and p2
    output logic        [4:0]  first,         // D1, 0..31
    output logic        [7:0]  second,        // D2, 0..143
    output logic        [7:0]  second_last,   // D2 of the previous sample
    output logic               dout_valid,
    output logic               flagged        // stage-2 words disagree away from the counter's edge
);

    // RING PHASE
    // Ring 2 can stop while node 0 is mid-swing, after node 1 has crossed its threshold.
    // Such a word is read with node 0 switched, so that the counter check below sees it.
    logic [8:0] sampled;
    logic       node0_late;
    logic [8:0] mended;
    logic [8:0] thermometer;
    logic [3:0] ones;
    logic [4:0] index;
    logic [7:0] total_phase;

    assign sampled     = p2 ^ 9'b010101010;
    assign node0_late  = sampled == 9'b000000010 || sampled == 9'b111111101;
    assign mended      = {p2[8:1], p2[0] ^ node0_late};
    assign thermometer = mended ^ 9'b010101010;

    assign ones = 4'(thermometer[0]) + 4'(thermometer[1]) + 4'(thermometer[2]) + 4'(thermometer[3])
                + 4'(thermometer[4]) + 4'(thermometer[5]) + 4'(thermometer[6]) + 4'(thermometer[7])
                + 4'(thermometer[8]);

    assign index = thermometer[0] ? {1'b0, ones} : (ones == 4'd0 ? 5'd0 : 5'd18 - {1'b0, ones});

    // COUNTER CHECK
    // A consistent word has c2[0] ^ toggle equal to the phase-0 bit. Next to the
    // counter's edge a mismatch means the counter is one short (indices 1 to 3)
    // or one ahead (17 and 0). Just after node 0 falls (10 to 12) only the toggle
    // is late and the counter stands. Anywhere else it is flagged and the counter kept.
    logic       mismatch;
    logic [2:0] count;

    assign mismatch = (c2[0] ^ toggle) != mended[0];

    always_comb begin
        count   = c2;
        flagged = 1'b0;
        if (mismatch) begin
            case (index)
                5'd1, 5'd2, 5'd3:    count = c2 + 3'd1;
                5'd17, 5'd0:         count = c2 - 3'd1;
                5'd10, 5'd11, 5'd12: count = c2;
                default:             flagged = 1'b1;
            endcase
        end
    end

    // The counter steps between index 0 and 1, so index 0 closes the previous count.
    assign total_phase = 8'd18 * {5'd0, count} + (index == 5'd0 ? 8'd17 : {3'd0, index} - 8'd1);

    // HISTORY
    logic       [4:0] count_last;
    logic       [7:0] phase_last;
    logic       [1:0] depth;        // earlier samples held, up to two
    logic signed [9:0] phase_step;

    assign first      = d1 - count_last;
    assign phase_step = $signed({2'b00, total_phase}) - $signed({2'b00, phase_last});
    assign second     = phase_step < 0 ? 8'(phase_step + 10'sd144) : 8'(phase_step);

    assign dout_valid = !standby && depth == 2'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_last  <= 5'd0;
            phase_last  <= 8'd0;
            second_last <= 8'd0;
            depth       <= 2'd0;
        end else if (standby) begin
            depth <= 2'd0;
        end else begin
            count_last  <= d1;
            phase_last  <= total_phase;
            second_last <= second;
            if (depth != 2'd2)
                depth <= depth + 2'd1;
        end
    end

endmodule
