// Unit case of scripts/orfs/sta.tcl's endpoint list (tests/cases/orfs/sta/README):
// a 4-input gate whose input D is no flop pin (g1), flops with one data pin
// (f1, f3), an enable flop with two (f2: D and DE), a flop with an
// asynchronous reset (f4: D and RESET_B), two outputs.
module sta_ends (clk, a, b, c, d, e, x, rst_n, q, r);
  input clk, a, b, c, d, e, x, rst_n;
  output q, r;
  wire n1, q0, q1, q2, q3;
  sky130_fd_sc_hs__nand4_1 g1 (.A(a), .B(b), .C(c), .D(d), .Y(n1));
  sky130_fd_sc_hs__dfxtp_1 f1 (.CLK(clk), .D(n1), .Q(q0));
  sky130_fd_sc_hs__edfxtp_1 f2 (.CLK(clk), .D(q0), .DE(e), .Q(q1));
  sky130_fd_sc_hs__dfxtp_1 f3 (.CLK(clk), .D(x), .Q(q2));
  sky130_fd_sc_hs__dfrtp_1 f4 (.CLK(clk), .D(q2), .RESET_B(rst_n), .Q(q3));
  acmira__buf_2 o1 (.A(q1), .X(q));
  sky130_fd_sc_hs__and2_1 o2 (.A(q3), .B(q0), .X(r));
endmodule
