// Reset testbench of pll_logic: counts output bits that are unknown after reset.
`timescale 1ns / 1ps
module pll_logic_reset_tb;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b1;
    logic        standby;
    logic [4:0]  d1;
    logic [2:0]  c2;
    logic [8:0]  p2;
    logic        t2;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_address = 5'd0;
    logic [31:0] reg_wdata = 32'd0;

    logic [31:0] reg_rdata;
    logic [4:0]  coarse, div_trim;
    logic [63:0] fine;
    logic        dco_en, tdc_en, force_hi, force_lo, div_hold, lock;

    pll_logic #(.PRESET_BAND(19), .PRESET_FINE(2093), .DIV_TRIM(21)) dut (.*);

    always #5 if (clock_on) clk = !clk;

    localparam int BITS = 112;

    logic [BITS-1:0] outputs, unknown;
    assign outputs = {reg_rdata, coarse, fine, dco_en, tdc_en, force_hi, force_lo, div_hold, div_trim, lock};

    task automatic check();
        for (int i = 0; i < BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    task automatic report(input string name);
        $display("case %s unknown %0d", name, $countones(unknown));
        unknown = '0;
    endtask

    task automatic words(input int n);
        d1 = 5'(10 * n);
        c2 = 3'(n);
        p2 = 9'b010101011 ^ 9'(1 << (n % 9));
        t2 = 1'(n);
    endtask

    // Every register address is read in turn, so each read path is checked.
    task automatic cycles(input int count, input string name);
        for (int n = 1; n <= count; n++) begin
            @(negedge clk) begin
                if (d1 !== 5'bx)
                    words(n);
                reg_address = 5'(n);
            end
            @(posedge clk) #1 check();
        end
    endtask

    initial begin
        unknown = '0;
        standby = 1'b0;
        words(0);

        // ASYNCHRONOUS ASSERTION, CLOCK STOPPED
        #2 rst_n = 1'b0;
        #1 check();
        report("async");

        // CLOCKED RESET AND RELEASE: BIAS WAIT, COLD START AND CALIBRATION
        clock_on = 1'b1;
        repeat (3) @(posedge clk) #1 check();
        @(negedge clk) rst_n = 1'b1;
        cycles(300, "defined");
        @(negedge clk) standby = 1'b1;
        cycles(10, "defined");
        @(negedge clk) standby = 1'b0;
        cycles(40, "defined");
        report("defined");

        // CONVERTER WORDS AND STANDBY UNKNOWN DURING RESET
        @(negedge clk) rst_n = 1'b0;
        standby = 1'bx;
        d1 = 'x;
        c2 = 'x;
        p2 = 'x;
        t2 = 'x;
        repeat (3) @(posedge clk) #1 check();
        report("words_x");

        // CONVERTER WORDS UNKNOWN WHILE THE LOGIC SLEEPS
        @(negedge clk) begin
            standby = 1'b1;
            rst_n = 1'b1;
        end
        cycles(60, "asleep_words_x");
        report("asleep_words_x");

        // WRITE DATA UNKNOWN WITHOUT A WRITE STROBE
        @(negedge clk) begin
            rst_n = 1'b0;
            standby = 1'b0;
            words(0);
            reg_wdata = 'x;
        end
        @(negedge clk) rst_n = 1'b1;
        cycles(60, "write_data_x");
        report("write_data_x");

        $finish;
    end

endmodule
