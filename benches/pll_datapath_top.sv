// Stand-in for pll_logic that times the datapath with its controls held in flip-flops.
module pll_datapath_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        standby,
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
    output logic        dco_en,
    output logic        tdc_en,
    output logic        force_hi,
    output logic        force_lo,
    output logic        div_hold,
    output logic [4:0]  div_trim,
    output logic        lock
);

    // CONTROL REGISTERS
    logic [13:0] set_code;
    logic [17:0] kp_terms, ki_terms;
    logic [11:0] load_code;
    logic [6:0]  mode;        // listen, use_poles, tracking, run, integrate, modulate, force
    logic        load;
    logic [4:0]  band, trim;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            set_code  <= 14'd0;
            kp_terms  <= 18'd0;
            ki_terms  <= 18'd0;
            load_code <= 12'd0;
            mode      <= 7'd0;
            load      <= 1'b0;
            band      <= 5'd16;
            trim      <= 5'd0;
        end else begin
            load <= reg_write && reg_address == 5'd4;
            if (reg_write) begin
                case (reg_address)
                    5'd0: mode      <= reg_wdata[6:0];
                    5'd1: set_code  <= reg_wdata[13:0];
                    5'd2: kp_terms  <= reg_wdata[17:0];
                    5'd3: ki_terms  <= reg_wdata[17:0];
                    5'd4: load_code <= reg_wdata[11:0];
                    5'd5: {trim, band} <= reg_wdata[9:0];
                    default: ;
                endcase
            end
        end
    end

    // DATAPATH
    logic [9:0]         dout;
    logic signed [15:0] error, pole2;
    logic [11:0]        code, integ_code;
    logic               dout_valid, error_valid, pole2_valid, integ_rail_high, integ_rail_low, flagged;

    pll_datapath datapath (
        .clk, .rst_n, .d1, .c2, .p2, .t2,
        .listen(mode[0]), .set_code, .use_poles(mode[1]), .tracking(mode[2]), .kp_terms, .ki_terms,
        .run(mode[3]), .integrate(mode[4]), .load, .load_code, .modulate(mode[5]),
        .dout, .dout_valid, .error, .error_valid, .pole2, .pole2_valid, .code, .integ_code,
        .integ_rail_high, .integ_rail_low, .flagged, .fine
    );

    // READ PORT
    always_comb begin
        case (reg_address)
            5'd0:    reg_rdata = {25'd0, mode};
            5'd1:    reg_rdata = {18'd0, set_code};
            5'd2:    reg_rdata = {14'd0, kp_terms};
            5'd3:    reg_rdata = {14'd0, ki_terms};
            5'd4:    reg_rdata = {20'd0, load_code};
            5'd8:    reg_rdata = {21'd0, dout_valid, dout};
            5'd9:    reg_rdata = {15'd0, error_valid, error};
            5'd10:   reg_rdata = {15'd0, pole2_valid, pole2};
            5'd11:   reg_rdata = {8'd0, code, integ_code};
            5'd12:   reg_rdata = {29'd0, flagged, integ_rail_high, integ_rail_low};
            default: reg_rdata = 32'd0;
        endcase
    end

    // ENABLES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dco_en   <= 1'b0;
            tdc_en   <= 1'b0;
            div_hold <= 1'b1;
            force_hi <= 1'b0;
            force_lo <= 1'b0;
            lock     <= 1'b0;
            coarse   <= 5'd16;
            div_trim <= 5'd0;
        end else begin
            dco_en   <= !standby;
            tdc_en   <= dco_en;
            div_hold <= !tdc_en;
            force_hi <= mode[6] && !standby;
            force_lo <= !mode[6] && standby;
            lock     <= integ_rail_high || integ_rail_low;
            coarse   <= band;
            div_trim <= trim;
        end
    end

endmodule
