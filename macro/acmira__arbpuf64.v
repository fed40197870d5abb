// acmira__arbpuf64: 64-stage arbiter PUF macro (issue 10 part 2), placed and
// routed by macro/pnr.tcl (block/ flow), signed off by block/run_block.sh.
//
//   EN    -> 2 x acmira__hdrtg_2 (always-on rows, VPWR) -> VSW, the switched
//            supply of the chain rows: every stage, the latch and the taps
//            of those rows have VPWR (rail) and VPB (well) on VSW.
//   TRIG  -> A and B of stage 0 (one edge launched into both paths)
//   C[k]  -> challenge bit of stage k (0: straight, 1: crossed)
//   stages: acmira__arbsw_2 (restoring: TG mux pair + inverter per path;
//            arbsw_1 chains are RC ladders that do not deliver the edge)
//   YT/YB of stage 63 -> acmira__arblatch_1 A/B -> Q, QN (Q low: top path won)
// VSW is an internal power net (not a pin); VPWR/VGND are the macro's supplies.
// Power connections are made by macro/pnr.tcl (global connect), as in block/.
module acmira__arbpuf64 (TRIG, EN, C, Q, QN);
  input  TRIG;
  input  EN;
  input  [63:0] C;
  output Q;
  output QN;
  wire [64:1] t, b;
  acmira__hdrtg_2 u_hdr_0 (.EN(EN), .VSW());
  acmira__hdrtg_2 u_hdr_1 (.EN(EN), .VSW());
  acmira__arbsw_2 u_st_0 (.A(TRIG), .B(TRIG), .C(C[0]), .YT(t[1]), .YB(b[1]));
  acmira__arbsw_2 u_st_1 (.A(t[1]), .B(b[1]), .C(C[1]), .YT(t[2]), .YB(b[2]));
  acmira__arbsw_2 u_st_2 (.A(t[2]), .B(b[2]), .C(C[2]), .YT(t[3]), .YB(b[3]));
  acmira__arbsw_2 u_st_3 (.A(t[3]), .B(b[3]), .C(C[3]), .YT(t[4]), .YB(b[4]));
  acmira__arbsw_2 u_st_4 (.A(t[4]), .B(b[4]), .C(C[4]), .YT(t[5]), .YB(b[5]));
  acmira__arbsw_2 u_st_5 (.A(t[5]), .B(b[5]), .C(C[5]), .YT(t[6]), .YB(b[6]));
  acmira__arbsw_2 u_st_6 (.A(t[6]), .B(b[6]), .C(C[6]), .YT(t[7]), .YB(b[7]));
  acmira__arbsw_2 u_st_7 (.A(t[7]), .B(b[7]), .C(C[7]), .YT(t[8]), .YB(b[8]));
  acmira__arbsw_2 u_st_8 (.A(t[8]), .B(b[8]), .C(C[8]), .YT(t[9]), .YB(b[9]));
  acmira__arbsw_2 u_st_9 (.A(t[9]), .B(b[9]), .C(C[9]), .YT(t[10]), .YB(b[10]));
  acmira__arbsw_2 u_st_10 (.A(t[10]), .B(b[10]), .C(C[10]), .YT(t[11]), .YB(b[11]));
  acmira__arbsw_2 u_st_11 (.A(t[11]), .B(b[11]), .C(C[11]), .YT(t[12]), .YB(b[12]));
  acmira__arbsw_2 u_st_12 (.A(t[12]), .B(b[12]), .C(C[12]), .YT(t[13]), .YB(b[13]));
  acmira__arbsw_2 u_st_13 (.A(t[13]), .B(b[13]), .C(C[13]), .YT(t[14]), .YB(b[14]));
  acmira__arbsw_2 u_st_14 (.A(t[14]), .B(b[14]), .C(C[14]), .YT(t[15]), .YB(b[15]));
  acmira__arbsw_2 u_st_15 (.A(t[15]), .B(b[15]), .C(C[15]), .YT(t[16]), .YB(b[16]));
  acmira__arbsw_2 u_st_16 (.A(t[16]), .B(b[16]), .C(C[16]), .YT(t[17]), .YB(b[17]));
  acmira__arbsw_2 u_st_17 (.A(t[17]), .B(b[17]), .C(C[17]), .YT(t[18]), .YB(b[18]));
  acmira__arbsw_2 u_st_18 (.A(t[18]), .B(b[18]), .C(C[18]), .YT(t[19]), .YB(b[19]));
  acmira__arbsw_2 u_st_19 (.A(t[19]), .B(b[19]), .C(C[19]), .YT(t[20]), .YB(b[20]));
  acmira__arbsw_2 u_st_20 (.A(t[20]), .B(b[20]), .C(C[20]), .YT(t[21]), .YB(b[21]));
  acmira__arbsw_2 u_st_21 (.A(t[21]), .B(b[21]), .C(C[21]), .YT(t[22]), .YB(b[22]));
  acmira__arbsw_2 u_st_22 (.A(t[22]), .B(b[22]), .C(C[22]), .YT(t[23]), .YB(b[23]));
  acmira__arbsw_2 u_st_23 (.A(t[23]), .B(b[23]), .C(C[23]), .YT(t[24]), .YB(b[24]));
  acmira__arbsw_2 u_st_24 (.A(t[24]), .B(b[24]), .C(C[24]), .YT(t[25]), .YB(b[25]));
  acmira__arbsw_2 u_st_25 (.A(t[25]), .B(b[25]), .C(C[25]), .YT(t[26]), .YB(b[26]));
  acmira__arbsw_2 u_st_26 (.A(t[26]), .B(b[26]), .C(C[26]), .YT(t[27]), .YB(b[27]));
  acmira__arbsw_2 u_st_27 (.A(t[27]), .B(b[27]), .C(C[27]), .YT(t[28]), .YB(b[28]));
  acmira__arbsw_2 u_st_28 (.A(t[28]), .B(b[28]), .C(C[28]), .YT(t[29]), .YB(b[29]));
  acmira__arbsw_2 u_st_29 (.A(t[29]), .B(b[29]), .C(C[29]), .YT(t[30]), .YB(b[30]));
  acmira__arbsw_2 u_st_30 (.A(t[30]), .B(b[30]), .C(C[30]), .YT(t[31]), .YB(b[31]));
  acmira__arbsw_2 u_st_31 (.A(t[31]), .B(b[31]), .C(C[31]), .YT(t[32]), .YB(b[32]));
  acmira__arbsw_2 u_st_32 (.A(t[32]), .B(b[32]), .C(C[32]), .YT(t[33]), .YB(b[33]));
  acmira__arbsw_2 u_st_33 (.A(t[33]), .B(b[33]), .C(C[33]), .YT(t[34]), .YB(b[34]));
  acmira__arbsw_2 u_st_34 (.A(t[34]), .B(b[34]), .C(C[34]), .YT(t[35]), .YB(b[35]));
  acmira__arbsw_2 u_st_35 (.A(t[35]), .B(b[35]), .C(C[35]), .YT(t[36]), .YB(b[36]));
  acmira__arbsw_2 u_st_36 (.A(t[36]), .B(b[36]), .C(C[36]), .YT(t[37]), .YB(b[37]));
  acmira__arbsw_2 u_st_37 (.A(t[37]), .B(b[37]), .C(C[37]), .YT(t[38]), .YB(b[38]));
  acmira__arbsw_2 u_st_38 (.A(t[38]), .B(b[38]), .C(C[38]), .YT(t[39]), .YB(b[39]));
  acmira__arbsw_2 u_st_39 (.A(t[39]), .B(b[39]), .C(C[39]), .YT(t[40]), .YB(b[40]));
  acmira__arbsw_2 u_st_40 (.A(t[40]), .B(b[40]), .C(C[40]), .YT(t[41]), .YB(b[41]));
  acmira__arbsw_2 u_st_41 (.A(t[41]), .B(b[41]), .C(C[41]), .YT(t[42]), .YB(b[42]));
  acmira__arbsw_2 u_st_42 (.A(t[42]), .B(b[42]), .C(C[42]), .YT(t[43]), .YB(b[43]));
  acmira__arbsw_2 u_st_43 (.A(t[43]), .B(b[43]), .C(C[43]), .YT(t[44]), .YB(b[44]));
  acmira__arbsw_2 u_st_44 (.A(t[44]), .B(b[44]), .C(C[44]), .YT(t[45]), .YB(b[45]));
  acmira__arbsw_2 u_st_45 (.A(t[45]), .B(b[45]), .C(C[45]), .YT(t[46]), .YB(b[46]));
  acmira__arbsw_2 u_st_46 (.A(t[46]), .B(b[46]), .C(C[46]), .YT(t[47]), .YB(b[47]));
  acmira__arbsw_2 u_st_47 (.A(t[47]), .B(b[47]), .C(C[47]), .YT(t[48]), .YB(b[48]));
  acmira__arbsw_2 u_st_48 (.A(t[48]), .B(b[48]), .C(C[48]), .YT(t[49]), .YB(b[49]));
  acmira__arbsw_2 u_st_49 (.A(t[49]), .B(b[49]), .C(C[49]), .YT(t[50]), .YB(b[50]));
  acmira__arbsw_2 u_st_50 (.A(t[50]), .B(b[50]), .C(C[50]), .YT(t[51]), .YB(b[51]));
  acmira__arbsw_2 u_st_51 (.A(t[51]), .B(b[51]), .C(C[51]), .YT(t[52]), .YB(b[52]));
  acmira__arbsw_2 u_st_52 (.A(t[52]), .B(b[52]), .C(C[52]), .YT(t[53]), .YB(b[53]));
  acmira__arbsw_2 u_st_53 (.A(t[53]), .B(b[53]), .C(C[53]), .YT(t[54]), .YB(b[54]));
  acmira__arbsw_2 u_st_54 (.A(t[54]), .B(b[54]), .C(C[54]), .YT(t[55]), .YB(b[55]));
  acmira__arbsw_2 u_st_55 (.A(t[55]), .B(b[55]), .C(C[55]), .YT(t[56]), .YB(b[56]));
  acmira__arbsw_2 u_st_56 (.A(t[56]), .B(b[56]), .C(C[56]), .YT(t[57]), .YB(b[57]));
  acmira__arbsw_2 u_st_57 (.A(t[57]), .B(b[57]), .C(C[57]), .YT(t[58]), .YB(b[58]));
  acmira__arbsw_2 u_st_58 (.A(t[58]), .B(b[58]), .C(C[58]), .YT(t[59]), .YB(b[59]));
  acmira__arbsw_2 u_st_59 (.A(t[59]), .B(b[59]), .C(C[59]), .YT(t[60]), .YB(b[60]));
  acmira__arbsw_2 u_st_60 (.A(t[60]), .B(b[60]), .C(C[60]), .YT(t[61]), .YB(b[61]));
  acmira__arbsw_2 u_st_61 (.A(t[61]), .B(b[61]), .C(C[61]), .YT(t[62]), .YB(b[62]));
  acmira__arbsw_2 u_st_62 (.A(t[62]), .B(b[62]), .C(C[62]), .YT(t[63]), .YB(b[63]));
  acmira__arbsw_2 u_st_63 (.A(t[63]), .B(b[63]), .C(C[63]), .YT(t[64]), .YB(b[64]));
  acmira__arblatch_1 u_lat (.A(t[64]), .B(b[64]), .Q(Q), .QN(QN));
endmodule
