// Drives pll_dcf with every stage-2 word of a stimulus file and prints its decode.
`timescale 1ns / 1ps
module pll_dcf_tb;

    logic               clk = 1'b0, rst_n = 1'b0, listen = 1'b1;
    logic [4:0]         d1 = 5'd0;
    logic [2:0]         c2;
    logic [8:0]         p2;
    logic               t2;
    logic [13:0]        set_code = 14'd0;
    logic [9:0]         dout;
    logic signed [15:0] error, error_next;
    logic               valid, flagged;
    logic [12:0]        word;
    integer             stimulus, status;
    string              path;

    pll_dcf dut (.*);

    // Each word is captured on a rising edge and decoded from the capture flops after it.
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no stimulus file");
        stimulus = $fopen(path, "r");
        if (stimulus == 0)
            $fatal(1, "cannot open %s", path);
        #1 rst_n = 1'b1;
        while (!$feof(stimulus)) begin
            status = $fscanf(stimulus, "%h\n", word);
            if (status != 1)
                $fatal(1, "unreadable stimulus line");
            {c2, p2, t2} = word;
            #1 clk = 1'b1;
            #1 $display("%0d %0d", dut.total, dut.suspect);
            clk = 1'b0;
        end
        $finish;
    end

endmodule
