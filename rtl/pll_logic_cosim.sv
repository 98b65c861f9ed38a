// Co-simulation shell of pll_logic for ngspice d_cosim, with one input and one output vector.
`timescale 1ns / 1ps
module pll_logic_cosim #(
    parameter int PRESET_COARSE = 16,
    parameter int PRESET_FINE   = 2048,
    parameter int SET_CODE      = 2880,
    parameter int KP            = 2600,
    parameter int KI            = 700,
    parameter int IIR_K         = 6
) (
    input  logic [20:0] in,         // clk rst_n standby d1[4:0] c2[2:0] p2[8:0] t2
    output logic [31:0] out_high,   // out[74:43]
    output logic [31:0] out_middle, // out[42:11]
    output logic [10:0] out_low     // out[10:0]
);

    // The Icarus shim of d_cosim carries one 32-bit word a port, so the output
    // vector is cut into three ports. Their nodes follow each other in ngspice,
    // which still sees one vector, most significant bit first.
    logic [74:0] out;

    assign {out_high, out_middle, out_low} = out;

    logic [4:0]  coarse;
    logic [63:0] fine;
    logic        dco_en, tdc_en, force_hi, force_lo, div_hold, lock;

    pll_logic logic_core (
        .clk(in[20]), .rst_n(in[19]), .standby(in[18]),
        .d1(in[17:13]), .c2(in[12:10]), .p2(in[9:1]), .t2(in[0]),
        .preset_coarse(5'(PRESET_COARSE)), .preset_fine(12'(PRESET_FINE)),
        .set_code(14'(SET_CODE)), .kp(14'(KP)), .ki(14'(KI)), .iir_k(3'(IIR_K)),
        .coarse, .fine, .dco_en, .tdc_en, .force_hi, .force_lo, .div_hold, .lock
    );

    assign out = {coarse, fine, dco_en, tdc_en, force_hi, force_lo, div_hold, lock};

endmodule
