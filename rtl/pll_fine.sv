// First-order delta-sigma on the fractional fine bits and the thermometer decoder.
module pll_fine (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic [11:0] code,
    input  logic [11:0] preset_fine,
    output logic [63:0] fine
);

    logic [5:0]  residue;
    logic [5:0]  units, preset_units;
    logic [6:0]  sum;
    logic [63:0] below, at, preset_below;

    assign units        = code[11:6];
    assign preset_units = preset_fine[11:6];
    assign sum          = {1'b0, residue} + {1'b0, code[5:0]};

    // A carry adds the unit at the integer code itself.
    for (genvar k = 0; k < 64; k++) begin : decode
        assign below[k]        = k < units;
        assign at[k]           = k == units;
        assign preset_below[k] = k < preset_units;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            residue <= 6'd0;
        else if (active)
            residue <= sum[5:0];
    end

    pll_preset_reg #(.WIDTH(64)) fine_reg (
        .clk, .rst_n, .preset(preset_below),
        .enable(active), .d(below | (at & {64{sum[6]}})), .q(fine)
    );

endmodule
