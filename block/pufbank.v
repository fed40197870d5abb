// pufbank: one instance group of every Acmira row cell at every drive,
// placed and routed by block/pnr.tcl and signed off by block/Makefile.
//
// Structure (one section per cell family; the "cover" check of
// block/run_block.sh fails when a
// cell of lef/acmira.lef with a signal pin, or a decap, has no instance here):
//   lane k (k = 0..7):  a[k] -> inv_1 -> inv_2 -> inv_4 -> buf_2 -> y[k]
//   tie cells drive the outputs hi / lo; decaps sit on the rails.
//   acmira__tap_1 is inserted by tapcell, acmira__fill_* by filler_placement.
//
// Slotting in the PUF cells (arbsw_1/2, arblatch_1, ropuf_1, srampuf_1,
// cspuf_1, trng_1) when they land in lef/ and lib/:
//   * arbiter PUF: a[0] is the launch edge; a chain of arbsw_1/arbsw_2
//     stages (challenge bits from input port c[]) ends in arblatch_1, whose
//     output goes to an output port r_arb.  One section "// arbiter".
//   * ropuf_1 / srampuf_1 / cspuf_1 / trng_1: each instance gets its
//     enable/challenge from an input port and its response to an output
//     port, so every pin is on a net the router and LVS see.
//   * hdrtg_1/2 (header switch, VSW output): see block/README.md, "switched
//     rail": the cells powered from VSW go in a separate switched row region.
// Add the instances below and the ports; the cover check reads the cell
// list from lef/acmira.lef.
module pufbank (a, y, hi, lo);
  input  [7:0] a;
  output [7:0] y;
  output hi;
  output lo;

  wire [7:0] n1, n2, n3;

  // ---- inverters and buffers: every drive in every lane
  acmira__inv_1 u_inv1_0 (.A(a[0]),  .Y(n1[0]));
  acmira__inv_2 u_inv2_0 (.A(n1[0]), .Y(n2[0]));
  acmira__inv_4 u_inv4_0 (.A(n2[0]), .Y(n3[0]));
  acmira__buf_2 u_buf2_0 (.A(n3[0]), .X(y[0]));
  acmira__inv_1 u_inv1_1 (.A(a[1]),  .Y(n1[1]));
  acmira__inv_2 u_inv2_1 (.A(n1[1]), .Y(n2[1]));
  acmira__inv_4 u_inv4_1 (.A(n2[1]), .Y(n3[1]));
  acmira__buf_2 u_buf2_1 (.A(n3[1]), .X(y[1]));
  acmira__inv_1 u_inv1_2 (.A(a[2]),  .Y(n1[2]));
  acmira__inv_2 u_inv2_2 (.A(n1[2]), .Y(n2[2]));
  acmira__inv_4 u_inv4_2 (.A(n2[2]), .Y(n3[2]));
  acmira__buf_2 u_buf2_2 (.A(n3[2]), .X(y[2]));
  acmira__inv_1 u_inv1_3 (.A(a[3]),  .Y(n1[3]));
  acmira__inv_2 u_inv2_3 (.A(n1[3]), .Y(n2[3]));
  acmira__inv_4 u_inv4_3 (.A(n2[3]), .Y(n3[3]));
  acmira__buf_2 u_buf2_3 (.A(n3[3]), .X(y[3]));
  acmira__inv_1 u_inv1_4 (.A(a[4]),  .Y(n1[4]));
  acmira__inv_2 u_inv2_4 (.A(n1[4]), .Y(n2[4]));
  acmira__inv_4 u_inv4_4 (.A(n2[4]), .Y(n3[4]));
  acmira__buf_2 u_buf2_4 (.A(n3[4]), .X(y[4]));
  acmira__inv_1 u_inv1_5 (.A(a[5]),  .Y(n1[5]));
  acmira__inv_2 u_inv2_5 (.A(n1[5]), .Y(n2[5]));
  acmira__inv_4 u_inv4_5 (.A(n2[5]), .Y(n3[5]));
  acmira__buf_2 u_buf2_5 (.A(n3[5]), .X(y[5]));
  acmira__inv_1 u_inv1_6 (.A(a[6]),  .Y(n1[6]));
  acmira__inv_2 u_inv2_6 (.A(n1[6]), .Y(n2[6]));
  acmira__inv_4 u_inv4_6 (.A(n2[6]), .Y(n3[6]));
  acmira__buf_2 u_buf2_6 (.A(n3[6]), .X(y[6]));
  acmira__inv_1 u_inv1_7 (.A(a[7]),  .Y(n1[7]));
  acmira__inv_2 u_inv2_7 (.A(n1[7]), .Y(n2[7]));
  acmira__inv_4 u_inv4_7 (.A(n2[7]), .Y(n3[7]));
  acmira__buf_2 u_buf2_7 (.A(n3[7]), .X(y[7]));

  // ---- tie cells
  acmira__tiehi_1 u_tiehi_0 (.HI(hi));
  acmira__tielo_1 u_tielo_0 (.LO(lo));

  // ---- decoupling (rails only)
  acmira__decap_4 u_decap4_0 ();
  acmira__decap_4 u_decap4_1 ();
  acmira__decap_8 u_decap8_0 ();
  acmira__decap_8 u_decap8_1 ();

  // ---- PUF cells: arbiter / ropuf / srampuf / cspuf / trng go here
endmodule
