// Loop logic: standby and wake, converter filter, loop filter and fine-code modulator.
module pll_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic [4:0]  d1,
    input  logic [2:0]  c2,
    input  logic [8:0]  p2,
    input  logic        t2,
    input  logic [4:0]  preset_coarse,
    input  logic [11:0] preset_fine,
    input  logic [13:0] set_code,
    input  logic [13:0] kp,
    input  logic [13:0] ki,
    input  logic [3:0]  iir_k,
    output logic [4:0]  coarse,
    output logic [63:0] fine,
    output logic        dco_en,
    output logic        tdc_en,
    output logic        force_hi,
    output logic        force_lo,
    output logic        div_hold,
    output logic        lock
);

    // STANDBY AND WAKE
    // A thermometer of REF edges since the wake. Every enable is one of its
    // flops, so no decode can glitch into the analog controls. The DCO starts
    // at the wake edge, the rings one edge later, and the divider is released
    // after four edges, when the DCO has run for 40 ns (it needs up to 36 ns).
    // Converter words are dropped until the edge after the first DIV edge can
    // have ended its pulse.
    logic [6:0] awake;
    logic       listen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            awake <= 7'd0;
        else if (standby)
            awake <= 7'd0;
        else
            awake <= {awake[5:0], 1'b1};
    end

    assign dco_en   = awake[0];
    assign tdc_en   = awake[1];
    assign div_hold = !awake[4];
    assign listen   = awake[6];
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
        .clk, .rst_n, .standby(!listen), .d1, .c2, .p2, .toggle(t2),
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
        .clk, .rst_n, .active(dco_en), .code, .preset_fine,
        .fine
    );

endmodule
