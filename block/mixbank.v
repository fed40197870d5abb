// mixbank: Acmira cells in the same rows as sky130_fd_sc_hs logic.
// RTL; block/synth.ys maps the logic to sky130_fd_sc_hs cells (hs tt
// Liberty) and keeps the acmira__* instances as they are (blackboxes from
// our Liberty).  Tie constants are mapped to acmira__tiehi_1 / tielo_1.
//   x[k] = a[k] ^ c[k]                 (hs xor)
//   lane k: x[k] -> acmira inv_1 -> inv_2 -> inv_4 -> buf_2 -> z[k]
//   y[k] = en ? z[k] : ~a[k]            (hs mux / logic)
//   par  = ^y                           (hs xor tree)
//   hi   = 1'b1                         (acmira__tiehi_1 via hilomap)
module mixbank (a, c, en, y, par, hi);
  input  [3:0] a;
  input  [3:0] c;
  input  en;
  output [3:0] y;
  output par;
  output hi;
  wire [3:0] x = a ^ c;
  wire [3:0] n1, n2, n3, z;
  genvar k;
  generate for (k = 0; k < 4; k = k + 1) begin : lane
    acmira__inv_1 u_inv1 (.A(x[k]),  .Y(n1[k]));
    acmira__inv_2 u_inv2 (.A(n1[k]), .Y(n2[k]));
    acmira__inv_4 u_inv4 (.A(n2[k]), .Y(n3[k]));
    acmira__buf_2 u_buf2 (.A(n3[k]), .X(z[k]));
  end endgenerate
  (* keep *) acmira__decap_4 u_decap4_0 ();
  (* keep *) acmira__decap_8 u_decap8_0 ();
  assign y   = en ? z : ~a;
  assign par = ^y;
  assign hi  = 1'b1;
endmodule
