// pufbank: one instance group of every Acmira row cell at every drive,
// placed and routed by block/pnr.tcl and signed off by block/Makefile.
//
// Structure (one section per cell family; the "cover" check of
// block/run_block.sh fails when a
// cell of lef/acmira.lef with a signal pin, or a decap, has no instance here):
//   lane k (k = 0..7):  a[k] -> inv_1 -> inv_2 -> inv_4 -> buf_2 -> y[k]
//   and the rest of the family (issue 23), four short lanes out to x[3:0]:
//   a[0] -> invlp_1 -> invlp_2 -> buflp_2 -> x[0];  a[1] -> buf_1 -> buf_4 ->
//   buf_8 -> x[1];  a[2] -> clkbuf_2 -> clkbuf_8 -> x[2];  a[3] -> dlygate_1 -> x[3]
//   tie cells drive the outputs hi / lo; decaps sit on the rails.
//   acmira__tap_1 is inserted by tapcell, acmira__fill_* by filler_placement.
//
// PUF section (below):
//   * arbiter: a[0] launches both paths of a 4-stage chain arbsw_1 ->
//     arbsw_2 -> arbsw_1 -> arbsw_2 (challenge c[3:0]) into arblatch_1;
//     Q -> buf_2 -> r_arb, QN -> buf_2 -> r_arbn.
//   * ring-oscillator pair: ring k = ropuf_1 (NAND, EN = ro_en) -> inv_1 ->
//     inv_1 -> back to A (three inversions); last inverter -> buf_2 -> ro[k].
//     The loop is combinational: STA breaks it explicitly at ropuf A -> Y
//     (cfg DISABLE_ARCS), so ro_en -> ropuf -> inv -> inv -> buf -> ro[k] is
//     timed and no pin is left untimed; the ring's period is not an STA figure.
//   * header switches: hdrtg_1 (EN = sram_en) drives net vsw_a, hdrtg_2
//     (EN = sram_en) drives net vsw_b.  VSW reaches the SRAM PUF bits as a
//     SIGNAL net (the LEF pins are USE SIGNAL; routed by the detailed router,
//     proven by LVS): vsw_a -> srampuf_1 u_sram_0, vsw_b -> srampuf_1 u_sram_1
//     and srampuf_2 u_sram_2.  CLR = !sram_en (inv_1) clears the bits; it is
//     also buffered to the port r_clr, so the clear driver lies on a timed
//     path (the bits' CLR pins have no arcs).
//     A proper switched row / power domain (block/README.md plan) is future
//     work.  Y of each bit -> buf_2 -> r_sram[k].
//   * cspuf_1: EN = cs_en, VBN = vbn (analog bias from a pin), Y -> buf_2 -> r_cs.
//   * trng_1: CLK = trng_clk, Y -> buf_2 -> r_trng.
//   * acmira__arbpuf64 (hard macro, macro/): challenge pc[63:0] -> C[63:0],
//     TRIG = puf_trig, EN = puf_en, straight from ports; Q -> buf_2 -> r_puf,
//     QN -> buf_2 -> r_pufn.  Placed fixed by block/pnr.tcl (cfg MACRO_PLACE)
//     with a halo, its met2 VPWR/VGND pins tied to the block grid.
//   The PUF/TRNG responses have no timing arcs in the Liberty (blackbox
//   cells): block/sta.tcl starts their read paths at the response pins.
module pufbank (a, y, x, hi, lo, c, r_arb, r_arbn, ro_en, ro, sram_en, r_sram, r_clr,
                cs_en, vbn, r_cs, trng_clk, r_trng,
                pc, puf_trig, puf_en, r_puf, r_pufn);
  input  [7:0] a;
  output [7:0] y;
  output [3:0] x;
  output hi;
  output lo;
  input  [3:0] c;
  output r_arb, r_arbn;
  input  ro_en;
  output [1:0] ro;
  input  sram_en;
  output [2:0] r_sram;
  output r_clr;
  input  cs_en, vbn;
  output r_cs;
  input  trng_clk;
  output r_trng;
  input  [63:0] pc;
  input  puf_trig, puf_en;
  output r_puf, r_pufn;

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

  // ---- low-leakage, buffer, clock-buffer and delay cells: every drive once
  wire [1:0] lp;
  wire [1:0] bf;
  wire ck;
  acmira__invlp_1   u_invlp1_0  (.A(a[0]),  .Y(lp[0]));
  acmira__invlp_2   u_invlp2_0  (.A(lp[0]), .Y(lp[1]));
  acmira__buflp_2   u_buflp2_0  (.A(lp[1]), .X(x[0]));
  acmira__buf_1     u_buf1_0    (.A(a[1]),  .X(bf[0]));
  acmira__buf_4     u_buf4_0    (.A(bf[0]), .X(bf[1]));
  acmira__buf_8     u_buf8_0    (.A(bf[1]), .X(x[1]));
  acmira__clkbuf_2  u_clkbuf2_0 (.A(a[2]),  .X(ck));
  acmira__clkbuf_8  u_clkbuf8_0 (.A(ck),    .X(x[2]));
  acmira__dlygate_1 u_dly1_0    (.A(a[3]),  .X(x[3]));

  // ---- tie cells
  acmira__tiehi_1 u_tiehi_0 (.HI(hi));
  acmira__tielo_1 u_tielo_0 (.LO(lo));

  // ---- decoupling (rails only)
  acmira__decap_4 u_decap4_0 ();
  acmira__decap_4 u_decap4_1 ();
  acmira__decap_8 u_decap8_0 ();
  acmira__decap_8 u_decap8_1 ();

  // ---- arbiter: launch a[0] on both paths, 4 stages, latch
  wire [3:0] at, ab;
  wire q_arb, qn_arb;
  acmira__arbsw_1 u_arb_0 (.A(a[0]),  .B(a[0]),  .C(c[0]), .YT(at[0]), .YB(ab[0]));
  acmira__arbsw_2 u_arb_1 (.A(at[0]), .B(ab[0]), .C(c[1]), .YT(at[1]), .YB(ab[1]));
  acmira__arbsw_1 u_arb_2 (.A(at[1]), .B(ab[1]), .C(c[2]), .YT(at[2]), .YB(ab[2]));
  acmira__arbsw_2 u_arb_3 (.A(at[2]), .B(ab[2]), .C(c[3]), .YT(at[3]), .YB(ab[3]));
  acmira__arblatch_1 u_arbl_0 (.A(at[3]), .B(ab[3]), .Q(q_arb), .QN(qn_arb));
  acmira__buf_2 u_arbq_0 (.A(q_arb),  .X(r_arb));
  acmira__buf_2 u_arbq_1 (.A(qn_arb), .X(r_arbn));

  // ---- ring-oscillator pair (NAND + 2 inverters each, enable ro_en)
  wire [1:0] ro0, ro1, ro2;
  acmira__ropuf_1 u_ro_0  (.A(ro2[0]), .EN(ro_en), .Y(ro0[0]));
  acmira__inv_1   u_roi_0 (.A(ro0[0]), .Y(ro1[0]));
  acmira__inv_1   u_roi_1 (.A(ro1[0]), .Y(ro2[0]));
  acmira__buf_2   u_rob_0 (.A(ro2[0]), .X(ro[0]));
  acmira__ropuf_1 u_ro_1  (.A(ro2[1]), .EN(ro_en), .Y(ro0[1]));
  acmira__inv_1   u_roi_2 (.A(ro0[1]), .Y(ro1[1]));
  acmira__inv_1   u_roi_3 (.A(ro1[1]), .Y(ro2[1]));
  acmira__buf_2   u_rob_1 (.A(ro2[1]), .X(ro[1]));

  // ---- header switches and SRAM PUF bits (VSW as a signal net)
  // (the headers discharge VSW while sram_en = 0; CLR = !sram_en clears the
  // bits' storage nodes meanwhile: each readout is a fresh power-up)
  wire vsw_a, vsw_b, sram_clr;
  wire [2:0] sy;
  acmira__hdrtg_1   u_hdr1_0  (.EN(sram_en), .VSW(vsw_a));
  acmira__hdrtg_2   u_hdr2_0  (.EN(sram_en), .VSW(vsw_b));
  acmira__inv_1     u_sramclr (.A(sram_en), .Y(sram_clr));
  acmira__srampuf_1 u_sram_0  (.CLR(sram_clr), .VSW(vsw_a), .Y(sy[0]));
  acmira__srampuf_1 u_sram_1  (.CLR(sram_clr), .VSW(vsw_b), .Y(sy[1]));
  acmira__srampuf_2 u_sram_2  (.CLR(sram_clr), .VSW(vsw_b), .Y(sy[2]));
  acmira__buf_2     u_sramb_0 (.A(sy[0]), .X(r_sram[0]));
  acmira__buf_2     u_sramb_1 (.A(sy[1]), .X(r_sram[1]));
  acmira__buf_2     u_sramb_2 (.A(sy[2]), .X(r_sram[2]));
  acmira__buf_2     u_clrb    (.A(sram_clr), .X(r_clr));

  // ---- current-starved PUF bit and TRNG bit
  wire cy, ty;
  acmira__cspuf_1 u_cs_0   (.EN(cs_en), .VBN(vbn), .Y(cy));
  acmira__buf_2   u_csb_0  (.A(cy), .X(r_cs));
  acmira__trng_1  u_trng_0 (.CLK(trng_clk), .Y(ty));
  acmira__buf_2   u_trngb_0 (.A(ty), .X(r_trng));

  // ---- 64-stage arbiter-PUF macro (hard macro; Q/QN have no arcs in its
  // Liberty: read paths timed from the response pins like the bits above)
  wire pq, pqn;
  acmira__arbpuf64 u_puf (.C(pc), .TRIG(puf_trig), .EN(puf_en), .Q(pq), .QN(pqn));
  acmira__buf_2   u_pufb_0 (.A(pq),  .X(r_puf));
  acmira__buf_2   u_pufb_1 (.A(pqn), .X(r_pufn));
endmodule
