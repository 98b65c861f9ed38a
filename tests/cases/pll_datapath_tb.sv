// Replays input words from a file into pll_datapath and prints its registers after every REF edge.
`timescale 1ns / 1ps
module pll_datapath_tb;

    logic        clk = 1'b0, rst_n = 1'b0;
    logic [4:0]  d1;
    logic [2:0]  c2;
    logic [8:0]  p2;
    logic        t2, listen, use_poles, tracking, run, integrate, load, modulate;
    logic [13:0] set_code;
    logic [17:0] kp_terms, ki_terms;
    logic [11:0] load_code;

    logic [9:0]         dout;
    logic signed [15:0] error, pole2;
    logic [11:0]        code, integ_code;
    logic [63:0]        fine;
    logic               dout_valid, error_valid, pole2_valid, integ_rail_high, integ_rail_low, flagged;

    pll_datapath dut (.*);

    integer      stimulus, results, status;
    logic [87:0] word;
    string       stimulus_path, results_path;

    always #5 clk = !clk;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("results=%s", results_path))
            $fatal(1, "missing plusarg");
        stimulus = $fopen(stimulus_path, "r");
        results = $fopen(results_path, "w");
        if (stimulus == 0 || results == 0)
            $fatal(1, "cannot open the stimulus or results file");

        // One line a cycle, applied after the falling edge
        while (!$feof(stimulus)) begin
            status = $fscanf(stimulus, "%h\n", word);
            if (status != 1)
                $fatal(1, "unreadable stimulus line");
            @(negedge clk);
            {rst_n, d1, c2, p2, t2, listen, set_code, use_poles, tracking, kp_terms, ki_terms,
             run, integrate, load, load_code, modulate} = word;
            @(posedge clk);
            #1 $fdisplay(results, "%h %b %h %b %h %b %h %h %b %b %b %h", dout, dout_valid, error, error_valid,
                         pole2, pole2_valid, code, integ_code, integ_rail_high, integ_rail_low, flagged, fine);
        end
        $fclose(results);
        $finish;
    end

endmodule
