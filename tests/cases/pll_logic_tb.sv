// Replays converter words from a file into pll_logic and prints its outputs after every REF edge.
`timescale 1ns / 1ps
module pll_logic_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        standby = 1'b0;
    logic [4:0]  d1 = 5'd0;
    logic [2:0]  c2 = 3'd0;
    logic [8:0]  p2 = 9'd0;
    logic        t2 = 1'b0;
    logic [4:0]  preset_coarse;
    logic [11:0] preset_fine;
    logic [13:0] set_code, kp, ki;
    logic [3:0]  iir_k;

    logic [4:0]  coarse;
    logic [63:0] fine;
    logic        dco_en, tdc_en, force_hi, force_lo, div_hold, lock;

    pll_logic dut (.*);

    integer stimulus, results, status, cycle;
    logic [19:0] word;
    string stimulus_path, results_path;

    always #5 clk = !clk;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("results=%s", results_path) ||
            !$value$plusargs("preset_coarse=%d", preset_coarse) || !$value$plusargs("preset_fine=%d", preset_fine) ||
            !$value$plusargs("set_code=%d", set_code) || !$value$plusargs("kp=%d", kp) ||
            !$value$plusargs("ki=%d", ki) || !$value$plusargs("iir_k=%d", iir_k)) begin
            $display("missing plusarg");
            $finish(1);
        end
        stimulus = $fopen(stimulus_path, "r");
        results = $fopen(results_path, "w");

        // One line a cycle: {rst_n, standby, d1, c2, p2, t2}, applied after the falling edge.
        cycle = 0;
        while (!$feof(stimulus)) begin
            status = $fscanf(stimulus, "%h\n", word);
            if (status == 1) begin
                @(negedge clk);
                {rst_n, standby, d1, c2, p2, t2} = word;
                @(posedge clk);
                #1 $fdisplay(results, "%0d %h %h %b %b %b %b %b %b", cycle, coarse, fine,
                             dco_en, tdc_en, force_hi, force_lo, div_hold, lock);
                cycle = cycle + 1;
            end
        end
        $fclose(results);
        $finish;
    end

endmodule
