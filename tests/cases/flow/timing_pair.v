// Register pairs with one long and one short path from the same launching flip-flop.
module timing_pair (clk, d, q_long, q_short);
  input clk, d;
  output q_long, q_short;
  wire launch, n1, n2, n3, n4;

  sky130_fd_sc_hd__dfxtp_1 start (.CLK(clk), .D(d), .Q(launch));
  sky130_fd_sc_hd__buf_1 b1 (.A(launch), .X(n1));
  sky130_fd_sc_hd__buf_1 b2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__buf_1 b3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__buf_1 b4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__dfxtp_1 far (.CLK(clk), .D(n4), .Q(q_long));
  sky130_fd_sc_hd__dfxtp_1 near (.CLK(clk), .D(launch), .Q(q_short));
endmodule
