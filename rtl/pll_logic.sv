// Loop logic of the first loop: converter filter, loop filter and fine-code modulator.
module pll_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic [4:0]  d1,
    input  logic [2:0]  c2,
    input  logic [8:0]  p2,
    input  logic [4:0]  preset_coarse,
    input  logic [11:0] preset_fine,
    input  logic [13:0] set_code,
    input  logic [13:0] kp,
    input  logic [13:0] ki,
    input  logic [2:0]  iir_k,
    output logic [4:0]  coarse,
    output logic [63:0] fine,
    output logic        dco_en,
    output logic        tdc_en,
    output logic        force_hi,
    output logic        force_lo,
    output logic        div_hold,
    output logic        lock
);

    // STANDBY AND ENABLES
    logic standby_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            standby_held <= 1'b0;
        else
            standby_held <= standby;
    end

    assign dco_en   = !standby_held;
    assign tdc_en   = !standby_held;
    assign div_hold = standby_held;
    assign force_hi = 1'b0;
    assign force_lo = 1'b0;

    // COARSE BAND
    // The band follows its preset register until a band search drives it.
    pll_preset_reg #(.WIDTH(5)) coarse_reg (
        .clk, .rst_n, .preset(preset_coarse),
        .enable(1'b1), .d(preset_coarse), .q(coarse)
    );

    // CONVERTER
    logic [4:0] first;
    logic [7:0] second, second_last;
    logic       dout_valid;

    pll_dcf converter (
        .clk, .rst_n, .standby, .d1, .c2, .p2,
        .first, .second, .second_last, .dout_valid
    );

    // LOOP FILTER
    logic [11:0] code;

    pll_filter filter (
        .clk, .rst_n, .first, .second, .second_last, .dout_valid,
        .set_code, .kp, .ki, .iir_k, .preset_fine,
        .code, .lock
    );

    // FINE BANK
    pll_fine modulator (
        .clk, .rst_n, .active(!standby_held), .code, .preset_fine,
        .fine
    );

endmodule
