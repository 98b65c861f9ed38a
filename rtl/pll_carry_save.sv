// One row of full adders that reduces three operands to a sum and a carry word.
module pll_carry_save #(
    parameter int WIDTH = 16
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic [WIDTH-1:0] c,
    input  logic             carry_in,    // fills the free bit 0 of the carry word
    output logic [WIDTH-1:0] sum,
    output logic [WIDTH-1:0] carry
);

    (* keep *) logic [WIDTH-1:0] majority;

    assign sum      = a ^ b ^ c;
    assign majority = (a & b) | (a & c) | (b & c);
    assign carry    = {majority[WIDTH-2:0], carry_in};

endmodule
