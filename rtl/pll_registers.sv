// Register port: shadow settings applied at wake and gear shift, sticky flags and status reads.
module pll_registers #(
    parameter int CONTROL           = 5'b01010,
    parameter int PRESET_BAND       = 16,
    parameter int PRESET_FINE       = 2048,
    parameter int PRESET_SET_CODE   = 3024,
    parameter int PRESET_KP_ACQUIRE = 0,
    parameter int PRESET_KI_ACQUIRE = 0,
    parameter int PRESET_KP_TRACK   = 0,
    parameter int PRESET_KI_TRACK   = 0,
    parameter int DIV_TRIM          = 0,
    parameter int ALPHA_ACQUIRE     = 11141,
    parameter int RHO_ACQUIRE       = 1894,
    parameter int ALPHA_TRACK       = 4443,
    parameter int RHO_TRACK         = 6427
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    input  logic        apply,
    input  logic [5:0]  flag_set,
    input  logic        status_lock,
    input  logic        status_valid,
    input  logic        status_calibrating,
    input  logic        status_failed,
    input  logic [2:0]  status_state,
    input  logic [4:0]  kept_band,
    input  logic [11:0] kept_code,
    input  logic [4:0]  kept_count,
    input  logic [13:0] kept_set_code,
    input  logic [13:0] kept_gain,
    input  logic [11:0] kept_band_step,
    input  logic [17:0] kept_kp_acquire,
    input  logic [17:0] kept_ki_acquire,
    input  logic [17:0] kept_kp_track,
    input  logic [17:0] kept_ki_track,
    output logic [4:0]  control,
    output logic [4:0]  preset_band,
    output logic [11:0] preset_fine,
    output logic [13:0] preset_set_code,
    output logic [17:0] preset_kp_acquire,
    output logic [17:0] preset_ki_acquire,
    output logic [17:0] preset_kp_track,
    output logic [17:0] preset_ki_track,
    output logic [4:0]  div_trim,
    output logic [15:0] alpha_acquire,
    output logic [15:0] rho_acquire,
    output logic [15:0] alpha_track,
    output logic [15:0] rho_track
);

    // MAP
    localparam int SETTINGS = 13;
    localparam int STATUS = 5'h10, FLAGS = 5'h11, KEPT_CODES = 5'h12, KEPT_SET_CODE = 5'h13;
    localparam int KEPT_GAIN = 5'h14, KEPT_BAND_STEP = 5'h15, KEPT_KP_ACQUIRE = 5'h16;
    localparam int KEPT_KI_ACQUIRE = 5'h17, KEPT_KP_TRACK = 5'h18, KEPT_KI_TRACK = 5'h19;
    localparam int FLAG_BITS = 7;

    function automatic int width(int address);
        case (address)
            0, 1, 8:       width = 5;
            2:             width = 12;
            3:             width = 14;
            4, 5, 6, 7:    width = 18;
            default:       width = 16;
        endcase
    endfunction

    function automatic int reset_value(int address);
        case (address)
            0:       reset_value = CONTROL;
            1:       reset_value = PRESET_BAND;
            2:       reset_value = PRESET_FINE;
            3:       reset_value = PRESET_SET_CODE;
            4:       reset_value = PRESET_KP_ACQUIRE;
            5:       reset_value = PRESET_KI_ACQUIRE;
            6:       reset_value = PRESET_KP_TRACK;
            7:       reset_value = PRESET_KI_TRACK;
            8:       reset_value = DIV_TRIM;
            9:       reset_value = ALPHA_ACQUIRE;
            10:      reset_value = RHO_ACQUIRE;
            11:      reset_value = ALPHA_TRACK;
            default: reset_value = RHO_TRACK;
        endcase
    endfunction

    // WRITE CHECK
    // A coefficient term is either enabled or all zero.
    logic coefficient_ok, field_ok, allowed, flags_write;

    always_comb begin
        coefficient_ok = 1'b1;
        for (int term = 0; term < 3; term++)
            if (!reg_wdata[6 * term + 5] && reg_wdata[6 * term +: 5] != 5'd0)
                coefficient_ok = 1'b0;
    end

    always_comb begin
        field_ok = 1'b0;
        for (int i = 0; i < SETTINGS; i++)
            if (reg_address == 5'(i))
                field_ok = (reg_wdata >> width(i)) == 32'd0;
        if (reg_address == 5'(FLAGS))
            field_ok = (reg_wdata >> FLAG_BITS) == 32'd0;
    end

    assign flags_write = reg_address == 5'(FLAGS);
    assign allowed     = field_ok && (coefficient_ok || reg_address < 5'd4 || reg_address > 5'd7);

    // SHADOW AND ACTIVE SETTINGS
    logic [31:0] shadow_word [SETTINGS];
    logic [31:0] active_word [SETTINGS];

    for (genvar i = 0; i < SETTINGS; i++) begin : settings
        localparam int W = width(i);

        logic [W-1:0] shadow, active;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                shadow <= W'(reset_value(i));
                active <= W'(reset_value(i));
            end else begin
                if (reg_write && allowed && reg_address == 5'(i))
                    shadow <= reg_wdata[W-1:0];
                if (apply)
                    active <= shadow;
            end
        end

        assign shadow_word[i] = 32'(shadow);
        assign active_word[i] = 32'(active);
    end

    assign control           = active_word[0][4:0];
    assign preset_band       = active_word[1][4:0];
    assign preset_fine       = active_word[2][11:0];
    assign preset_set_code   = active_word[3][13:0];
    assign preset_kp_acquire = active_word[4][17:0];
    assign preset_ki_acquire = active_word[5][17:0];
    assign preset_kp_track   = active_word[6][17:0];
    assign preset_ki_track   = active_word[7][17:0];
    assign div_trim          = active_word[8][4:0];
    assign alpha_acquire     = active_word[9][15:0];
    assign rho_acquire       = active_word[10][15:0];
    assign alpha_track       = active_word[11][15:0];
    assign rho_track         = active_word[12][15:0];

    // FLAGS
    // A flag raised in the same edge as its clearing write stays raised.
    logic [FLAG_BITS-1:0] flags, raised;

    assign raised = {flag_set, reg_write && !allowed};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            flags <= '0;
        else if (reg_write && allowed && flags_write)
            flags <= (flags & ~reg_wdata[FLAG_BITS-1:0]) | raised;
        else
            flags <= flags | raised;
    end

    // READ
    always_comb begin
        reg_rdata = 32'd0;
        for (int i = 0; i < SETTINGS; i++)
            if (reg_address == 5'(i))
                reg_rdata = shadow_word[i];
        case (reg_address)
            5'(STATUS):          reg_rdata = {25'd0, status_state, status_failed, status_calibrating,
                                              status_valid, status_lock};
            5'(FLAGS):           reg_rdata = {25'd0, flags};
            5'(KEPT_CODES):      reg_rdata = {10'd0, kept_count, kept_code, kept_band};
            5'(KEPT_SET_CODE):   reg_rdata = {18'd0, kept_set_code};
            5'(KEPT_GAIN):       reg_rdata = {18'd0, kept_gain};
            5'(KEPT_BAND_STEP):  reg_rdata = {20'd0, kept_band_step};
            5'(KEPT_KP_ACQUIRE): reg_rdata = {14'd0, kept_kp_acquire};
            5'(KEPT_KI_ACQUIRE): reg_rdata = {14'd0, kept_ki_acquire};
            5'(KEPT_KP_TRACK):   reg_rdata = {14'd0, kept_kp_track};
            5'(KEPT_KI_TRACK):   reg_rdata = {14'd0, kept_ki_track};
            default: ;
        endcase
    end

endmodule
