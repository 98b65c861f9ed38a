// Co-simulation shell of pll_logic for ngspice d_cosim, with one input and one output vector.
`timescale 1ns / 1ps
module pll_logic_cosim #(
    parameter int CONTROL           = 5'b01011,   // start mode: every wake takes the presets
    parameter int PRESET_BAND       = 16,
    parameter int PRESET_FINE       = 2048,
    parameter int PRESET_SET_CODE   = 2880,
    parameter int PRESET_KP_ACQUIRE = 0,
    parameter int PRESET_KI_ACQUIRE = 0,
    parameter int PRESET_KP_TRACK   = 0,
    parameter int PRESET_KI_TRACK   = 0,
    parameter int DIV_TRIM          = 0,
    parameter int ALPHA_ACQUIRE     = 11141,
    parameter int RHO_ACQUIRE       = 1894,
    parameter int ALPHA_TRACK       = 4443,
    parameter int RHO_TRACK         = 6427,
    parameter int BIAS_WAIT         = 40
) (
    input  logic [20:0] in,         // clk rst_n standby d1[4:0] c2[2:0] p2[8:0] t2
    output logic [31:0] out_high,   // out[79:48]
    output logic [31:0] out_middle, // out[47:16]
    output logic [15:0] out_low     // out[15:0]
);

    // The Icarus shim of d_cosim carries one 32-bit word a port, so the output
    // vector is cut into three ports. Their nodes follow each other in ngspice,
    // which still sees one vector, most significant bit first.
    logic [79:0] out;

    assign {out_high, out_middle, out_low} = out;

    logic [4:0]  coarse, div_trim;
    logic [63:0] fine;
    logic [31:0] reg_rdata;
    logic        dco_en, tdc_en, force_hi, force_lo, div_hold, lock;

    // The register port is not driven: the parameters are the registers' reset values.
    pll_logic #(
        .CONTROL(CONTROL), .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE),
        .PRESET_SET_CODE(PRESET_SET_CODE), .PRESET_KP_ACQUIRE(PRESET_KP_ACQUIRE),
        .PRESET_KI_ACQUIRE(PRESET_KI_ACQUIRE), .PRESET_KP_TRACK(PRESET_KP_TRACK),
        .PRESET_KI_TRACK(PRESET_KI_TRACK), .DIV_TRIM(DIV_TRIM), .ALPHA_ACQUIRE(ALPHA_ACQUIRE),
        .RHO_ACQUIRE(RHO_ACQUIRE), .ALPHA_TRACK(ALPHA_TRACK), .RHO_TRACK(RHO_TRACK), .BIAS_WAIT(BIAS_WAIT)
    ) logic_core (
        .clk(in[20]), .rst_n(in[19]), .standby(in[18]),
        .d1(in[17:13]), .c2(in[12:10]), .p2(in[9:1]), .t2(in[0]),
        .reg_write(1'b0), .reg_address(5'd0), .reg_wdata(32'd0), .reg_rdata,
        .coarse, .fine, .dco_en, .tdc_en, .force_hi, .force_lo, .div_hold, .div_trim, .lock
    );

    assign out = {coarse, fine, dco_en, tdc_en, force_hi, force_lo, div_hold, lock, div_trim};

endmodule
