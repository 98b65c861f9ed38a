// Runs of the second pole's output near one converter code and outside four.
module pll_lock_detect #(
    parameter int POLE_WIDTH = 16
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         clear,
    input  logic signed [POLE_WIDTH-1:0] pole2,      // 1/16 codes
    input  logic                         pole2_valid,
    output logic        [6:0]            quiet,
    output logic        [2:0]            outside,
    output logic                         settled,    // 16 updates in a row near one code
    output logic                         steady,     // 64 of them
    output logic                         lost        // 4 updates in a row outside four codes
);

    localparam logic signed [POLE_WIDTH-1:0] ONE_CODE   = 16;
    localparam logic signed [POLE_WIDTH-1:0] FOUR_CODES = 64;

    logic near, away;

    assign near    = pole2 > -ONE_CODE && pole2 < ONE_CODE;
    assign away    = pole2 > FOUR_CODES || pole2 < -FOUR_CODES;
    assign settled = quiet >= 7'd16;
    assign steady  = quiet == 7'd64;
    assign lost    = outside == 3'd4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet   <= 7'd0;
            outside <= 3'd0;
        end else if (clear) begin
            quiet   <= 7'd0;
            outside <= 3'd0;
        end else if (pole2_valid) begin
            quiet   <= !near ? 7'd0 : steady ? quiet : quiet + 7'd1;
            outside <= !away ? 3'd0 : lost ? outside : outside + 3'd1;
        end
    end

endmodule
