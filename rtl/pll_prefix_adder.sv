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

    // After level l, bit i holds the group generate and propagate of bits i down to
    // i - 2^(l+1) + 1. The carry-in joins bit 0's generate, so the carry into bit i ends
    // as the group generate of bits i-1 to 0. A group that already reaches bit 0 keeps
    // its generate, and its propagate is never read again.
    // Every level is kept, because abc otherwise folds the tree back into a ripple of
    // majority cells, about 0.9 ns a bit in the slow Liberty.
    logic [WIDTH-1:0] half_sum;
    (* keep *) logic [(LEVELS+1)*WIDTH-1:0] group_generate, group_propagate;

    assign half_sum = a ^ b;
    assign group_generate[WIDTH-1:0]  = {a[WIDTH-1:1] & b[WIDTH-1:1], (a[0] & b[0]) | (half_sum[0] & carry_in)};
    assign group_propagate[WIDTH-1:0] = half_sum;

    for (genvar level = 0; level < LEVELS; level++) begin : levels
        logic [WIDTH-1:0] generate_in, propagate_in;

        assign generate_in  = group_generate[level*WIDTH +: WIDTH];
        assign propagate_in = group_propagate[level*WIDTH +: WIDTH];
        assign group_generate[(level+1)*WIDTH +: WIDTH]  = generate_in | (propagate_in & (generate_in << (1 << level)));
        assign group_propagate[(level+1)*WIDTH +: WIDTH] = propagate_in & (propagate_in << (1 << level));
    end

    assign sum = half_sum ^ {group_generate[LEVELS*WIDTH +: WIDTH-1], carry_in};

endmodule
