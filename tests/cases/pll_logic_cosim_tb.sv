// Replays converter words into the co-simulation shell and prints its output vector after every REF edge.
`timescale 1ns / 1ps
module pll_logic_cosim_tb #(
    parameter int PRESET_COARSE = 16,
    parameter int PRESET_FINE   = 2048,
    parameter int SET_CODE      = 2880,
    parameter int KP            = 2600,
    parameter int KI            = 700,
    parameter int IIR_K         = 6,
    parameter int TRACK_EDGE    = -1,
    parameter int KP_TRACK      = 0,
    parameter int KI_TRACK      = 0,
    parameter int IIR_K_TRACK   = 8
);

    logic        clk = 1'b0;
    logic [19:0] word = 20'd0;
    logic [31:0] out_high, out_middle;
    logic [10:0] out_low;

    pll_logic_cosim #(
        .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE), .SET_CODE(SET_CODE), .KP(KP), .KI(KI),
        .IIR_K(IIR_K), .TRACK_EDGE(TRACK_EDGE), .KP_TRACK(KP_TRACK), .KI_TRACK(KI_TRACK), .IIR_K_TRACK(IIR_K_TRACK)
    ) shell (.in({clk, word}), .out_high, .out_middle, .out_low);

    integer stimulus, results, status;
    string stimulus_path, results_path;

    always #5 clk = !clk;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("results=%s", results_path)) begin
            $display("missing plusarg");
            $finish(1);
        end
        stimulus = $fopen(stimulus_path, "r");
        results = $fopen(results_path, "w");

        // One line a cycle: {rst_n, standby, d1, c2, p2, t2}, applied after the falling edge.
        while (!$feof(stimulus)) begin
            status = $fscanf(stimulus, "%h\n", word);
            if (status == 1) begin
                @(negedge clk);
                @(posedge clk);
                #1 $fdisplay(results, "%h %h %h", out_high, out_middle, out_low);
            end
        end
        $fclose(results);
        $finish;
    end

endmodule
