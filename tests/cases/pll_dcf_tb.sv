// Drives pll_dcf with every stage-2 word of a stimulus file and prints its decode.
`timescale 1ns / 1ps
module pll_dcf_tb;

    logic        clk = 1'b0, rst_n = 1'b0, standby = 1'b1;
    logic [4:0]  d1 = 5'd0;
    logic [2:0]  c2;
    logic [8:0]  p2;
    logic        toggle;
    logic [4:0]  first;
    logic [7:0]  second, second_last;
    logic        dout_valid, flagged;
    logic [12:0] word;
    integer      stimulus, status;
    string       path;

    pll_dcf dut (.*);

    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no stimulus file");
        stimulus = $fopen(path, "r");
        if (stimulus == 0)
            $fatal(1, "cannot open %s", path);
        while (!$feof(stimulus)) begin
            status = $fscanf(stimulus, "%h\n", word);
            if (status != 1)
                $fatal(1, "unreadable stimulus line");
            {c2, p2, toggle} = word;
            #1;
            $display("%0d %0d", dut.total_phase, flagged);
        end
        $finish;
    end

endmodule
