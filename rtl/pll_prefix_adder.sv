// Kogge-Stone parallel-prefix adder written at bit level.
module pll_prefix_adder #(
    parameter int WIDTH = 16
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum
);

    localparam int LEVELS = $clog2(WIDTH);

    // Level l holds the group generate and propagate of bits i down to i - 2^l + 1.
    logic [(LEVELS+1)*WIDTH-1:0] group_generate, group_propagate;
    logic [WIDTH-1:0]            half_sum;

    // BIT GENERATE AND PROPAGATE
    // The carry-in joins bit 0's generate, so bit i's carry is the group generate of bits i-1 to 0.
    assign half_sum = a ^ b;
    assign group_generate[0]  = (a[0] & b[0]) | (half_sum[0] & carry_in);
    assign group_propagate[0] = half_sum[0];
    for (genvar i = 1; i < WIDTH; i++) begin : bit_terms
        assign group_generate[i]  = a[i] & b[i];
        assign group_propagate[i] = half_sum[i];
    end

    // PREFIX TREE
    for (genvar level = 1; level <= LEVELS; level++) begin : levels
        localparam int SPAN = 1 << (level - 1);
        for (genvar i = 0; i < WIDTH; i++) begin : bits
            localparam int HERE = level * WIDTH + i;
            localparam int BELOW = (level - 1) * WIDTH + i;
            if (i >= SPAN) begin : combine
                assign group_generate[HERE]  = group_generate[BELOW]
                                             | (group_propagate[BELOW] & group_generate[BELOW - SPAN]);
                assign group_propagate[HERE] = group_propagate[BELOW] & group_propagate[BELOW - SPAN];
            end else begin : pass
                assign group_generate[HERE]  = group_generate[BELOW];
                assign group_propagate[HERE] = group_propagate[BELOW];
            end
        end
    end

    // SUM
    assign sum[0] = half_sum[0] ^ carry_in;
    for (genvar i = 1; i < WIDTH; i++) begin : sum_bits
        assign sum[i] = half_sum[i] ^ group_generate[LEVELS * WIDTH + i - 1];
    end

endmodule
