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
    logic [4:0]  preset_coarse = 5'd19;
    logic [11:0] preset_fine = 12'd2093;
    logic [13:0] set_code = 14'd2880;
    logic [13:0] kp = 14'd2600;
    logic [13:0] ki = 14'd700;
    logic [3:0]  iir_k = 4'd6;

    logic [4:0]  coarse;
    logic [63:0] fine;
    logic        dco_en, tdc_en, force_hi, force_lo, div_hold, lock;

    pll_logic dut (.*);

    always #5 if (clock_on) clk = !clk;

    logic [74:0] outputs, unknown;
    assign outputs = {coarse, fine, dco_en, tdc_en, force_hi, force_lo, div_hold, lock};

    task automatic check(input string name);
        for (int i = 0; i < 75; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    task automatic report(input string name);
        $display("case %s unknown %0d", name, $countones(unknown));
        unknown = '0;
    endtask

    task automatic words(input int n);
        standby = 1'b0;
        d1 = 5'(10 * n);
        c2 = 3'(n);
        p2 = 9'b010101011;
        t2 = 1'(n);
    endtask

    initial begin
        unknown = '0;
        words(0);

        // ASYNCHRONOUS ASSERTION, CLOCK STOPPED
        #2 rst_n = 1'b0;
        #1 check("async");
        report("async");

        // CLOCKED RESET AND RELEASE, DEFINED INPUTS
        clock_on = 1'b1;
        repeat (3) @(posedge clk) #1 check("defined");
        @(negedge clk) rst_n = 1'b1;
        for (int n = 1; n <= 40; n++) begin
            @(negedge clk) words(n);
            @(posedge clk) #1 check("defined");
        end
        report("defined");

        // CONVERTER WORDS AND STANDBY UNKNOWN DURING RESET
        @(negedge clk) rst_n = 1'b0;
        standby = 1'bx;
        d1 = 'x;
        c2 = 'x;
        p2 = 'x;
        t2 = 'x;
        repeat (3) @(posedge clk) #1 check("words_x");
        report("words_x");

        // COEFFICIENTS UNKNOWN UNTIL THE FILTER FIRST UPDATES
        set_code = 'x;
        kp = 'x;
        ki = 'x;
        iir_k = 'x;
        @(negedge clk) begin
            rst_n = 1'b1;
            words(1);
        end
        for (int n = 2; n <= 3; n++) begin
            @(posedge clk) #1 check("coefficients_x");
            @(negedge clk) words(n);
        end
        @(posedge clk) #1 check("coefficients_x");
        report("coefficients_x");

        $finish;
    end

endmodule
