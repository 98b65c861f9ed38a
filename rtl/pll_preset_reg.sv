// Register that takes its preset asynchronously while reset is asserted.
module pll_preset_reg #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] preset,
    input  logic             enable,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    // Each bit is set or cleared through its own asynchronous pin, because the
    // kit has no flip-flop with an asynchronous load.
    for (genvar i = 0; i < WIDTH; i++) begin : bits
        logic set, clear;

        assign set   = !rst_n && preset[i];
        assign clear = !rst_n && !preset[i];

        always_ff @(posedge clk or posedge set or posedge clear) begin
            if (clear)
                q[i] <= 1'b0;
            else if (set)
                q[i] <= 1'b1;
            else if (enable)
                q[i] <= d[i];
        end
    end

endmodule
