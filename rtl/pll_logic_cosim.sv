// Co-simulation shell of pll_logic for ngspice d_cosim, with one input and one output vector.
`timescale 1ns / 1ps
module pll_logic_cosim #(
    parameter int PRESET_COARSE = 16,
    parameter int PRESET_FINE   = 2048,
    parameter int SET_CODE      = 2880,
    parameter int KP            = 2600,
    parameter int KI            = 700,
    parameter int IIR_K         = 6,
    parameter int TRACK_EDGE    = -1,
    parameter int KP_TRACK      = 0,
    parameter int KI_TRACK      = 0,
    parameter int IIR_K_TRACK   = 8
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

    // GEAR SHIFT
    // The second coefficient set takes over at REF edge TRACK_EDGE after reset, counting
    // the first edge as 0. A negative TRACK_EDGE keeps the first set.
    int          edges;
    logic        tracking;
    logic [13:0] kp, ki;
    logic [3:0]  iir_k;

    always_ff @(posedge in[20] or negedge in[19]) begin
        if (!in[19])
            edges <= 0;
        else if (edges < TRACK_EDGE)
            edges <= edges + 1;
    end

    assign tracking = TRACK_EDGE >= 0 && edges >= TRACK_EDGE;
    assign kp       = tracking ? 14'(KP_TRACK) : 14'(KP);
    assign ki       = tracking ? 14'(KI_TRACK) : 14'(KI);
    assign iir_k    = tracking ? 4'(IIR_K_TRACK) : 4'(IIR_K);

    pll_logic logic_core (
        .clk(in[20]), .rst_n(in[19]), .standby(in[18]),
        .d1(in[17:13]), .c2(in[12:10]), .p2(in[9:1]), .t2(in[0]),
        .preset_coarse(5'(PRESET_COARSE)), .preset_fine(12'(PRESET_FINE)),
        .set_code(14'(SET_CODE)), .kp, .ki, .iir_k,
        .coarse, .fine, .dco_en, .tdc_en, .force_hi, .force_lo, .div_hold, .lock
    );

    assign out = {coarse, fine, dco_en, tdc_en, force_hi, force_lo, div_hold, lock};

endmodule
