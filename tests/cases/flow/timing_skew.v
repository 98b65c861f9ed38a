// The register pair of timing_pair with both capturing flip-flops clocked through four clock buffers.
module timing_skew (clk, d, q_long, q_short);
  input clk, d;
  output q_long, q_short;
  wire launch, n1, n2, n3, n4, k1, k2, k3, k4;

  sky130_fd_sc_hd__clkbuf_1 c1 (.A(clk), .X(k1));
  sky130_fd_sc_hd__clkbuf_1 c2 (.A(k1), .X(k2));
  sky130_fd_sc_hd__clkbuf_1 c3 (.A(k2), .X(k3));
  sky130_fd_sc_hd__clkbuf_1 c4 (.A(k3), .X(k4));
  sky130_fd_sc_hd__dfxtp_1 start (.CLK(clk), .D(d), .Q(launch));
  sky130_fd_sc_hd__buf_1 b1 (.A(launch), .X(n1));
  sky130_fd_sc_hd__buf_1 b2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__buf_1 b3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__buf_1 b4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__dfxtp_1 far (.CLK(k4), .D(n4), .Q(q_long));
  sky130_fd_sc_hd__dfxtp_1 near (.CLK(k4), .D(launch), .Q(q_short));
endmodule
