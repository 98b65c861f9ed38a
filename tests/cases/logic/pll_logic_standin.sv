// Stand-in for the logic top with its ports: fixed codes, a fixed wake and a lock flag after 100 edges.
module pll_logic (
    input  logic        clk, rst_n, standby,
    input  logic [4:0]  d1,
    input  logic [2:0]  c2,
    input  logic [8:0]  p2,
    input  logic        t2,
    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic [4:0]  coarse,
    output logic [63:0] fine,
    output logic        dco_en, tdc_en, force_hi, force_lo, div_hold,
    output logic [4:0]  div_trim,
    output logic        lock
);

    logic [7:0] edges;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges <= 8'd0;
            coarse <= 5'd0;
            fine <= 64'd0;
            {dco_en, tdc_en, force_hi, force_lo, div_hold, lock} <= 6'b000010;
            div_trim <= 5'd0;
        end else begin
            edges <= standby ? 8'd0 : edges + {7'd0, edges != 8'hff};
            coarse <= 5'd13;
            fine <= {26'd0, {38{1'b1}}};
            dco_en <= !standby;
            tdc_en <= dco_en && !standby;
            div_hold <= standby || edges < 8'd4;
            lock <= edges > 8'd100;
        end
    end

    assign reg_rdata = {27'd0, reg_address} ^ {31'd0, lock};

endmodule
