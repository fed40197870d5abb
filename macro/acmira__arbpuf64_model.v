// acmira__arbpuf64: simulation model of the 64-stage arbiter-PUF macro
// (the layout's netlist is macro/acmira__arbpuf64.v; this file is the model a
// design simulates against).  Same ports.
//
//   * 64 generated cell models acmira__arbsw_2 (cells/acmira__arbsw_2/
//     acmira__arbsw_2.v; compile with -gspecify and -Ttyp for tt, -Tmax for
//     ss: the per-arc delays of the Liberty) between TRIG and the latch.
//   * OFFSET_PS (parameter, as the PUF cell models' FORCE): the response a
//     bench imposes.  The edge enters the bottom path OFFSET_PS after the top
//     path (> 0: the top path leads; < 0: it lags).  On silicon this is the
//     instance's mismatch; ngspice benches inject it by delaying stage 0's B
//     input (scripts/arb/offset_macro.py).
//   * the latch (acmira__arblatch_1, cross-coupled NAND2) as a decision by
//     arrival order: rest (both inputs low) Q = QN = 1; the first input to
//     rise pulls its own output low (A first: Q = 0, QN = 1: response 1, the
//     top path won) and the decision holds while both are high; an exact tie
//     gives Q = QN = x, never a silent pick.  (The generated
//     acmira__arblatch_1.v is combinational and cannot hold a decision.)
//   * EN low: the header switches are open, the chain and the latch are
//     unpowered: Q = QN = x.  EN high: powered (the header turn-on time,
//     cells/acmira__hdrtg_2/README.md, is not modelled: raise EN first).
// Use: hold TRIG low with EN high until the chain is at rest, set C, raise
// TRIG; the response is valid after the race (about 8 ns tt, macro/README.md);
// TRIG low returns the chain and the latch to rest.
`timescale 1ns / 1ps
module acmira__arbpuf64_latch #(parameter real TPD_FALL = 0.109, parameter real TPD_RISE = 0.119)
                               (input A, input B, output reg Q, output reg QN);
    realtime ta, tb;
    reg a_q, b_q;
    initial begin Q = 1'b1; QN = 1'b1; a_q = 1'b0; b_q = 1'b0; ta = 0; tb = 0; end
    always @(A or B) begin
        if (A === 1'b1 && a_q !== 1'b1) ta = $realtime;
        if (B === 1'b1 && b_q !== 1'b1) tb = $realtime;
        a_q = A; b_q = B;
        case ({A, B})
            2'b00: begin Q <= #(TPD_RISE) 1'b1; QN <= #(TPD_RISE) 1'b1; end
            2'b10: begin Q <= #(TPD_FALL) 1'b0; QN <= #(TPD_RISE) 1'b1; end
            2'b01: begin Q <= #(TPD_RISE) 1'b1; QN <= #(TPD_FALL) 1'b0; end
            2'b11: begin
                if (tb > ta)      begin Q <= #(TPD_FALL) 1'b0; QN <= #(TPD_RISE) 1'b1; end
                else if (tb < ta) begin Q <= #(TPD_RISE) 1'b1; QN <= #(TPD_FALL) 1'b0; end
                else              begin Q <= #(TPD_FALL) 1'bx; QN <= #(TPD_FALL) 1'bx; end
            end
            default: begin Q <= #(TPD_FALL) 1'bx; QN <= #(TPD_FALL) 1'bx; end
        endcase
    end
endmodule

module acmira__arbpuf64 (TRIG, EN, C, Q, QN);
    parameter real OFFSET_PS = 0.0;
    input  TRIG;
    input  EN;
    input  [63:0] C;
    output Q;
    output QN;
    localparam real DT = (OFFSET_PS < 0.0 ? -OFFSET_PS : 0.0) / 1000.0;   // ns
    localparam real DB = (OFFSET_PS > 0.0 ?  OFFSET_PS : 0.0) / 1000.0;
    wire [64:0] t, b;
    wire q, qn;
    assign #(DT) t[0] = TRIG;
    assign #(DB) b[0] = TRIG;
    genvar k;
    generate
        for (k = 0; k < 64; k = k + 1) begin : st
            acmira__arbsw_2 s (.A(t[k]), .B(b[k]), .C(C[k]), .YT(t[k+1]), .YB(b[k+1]));
        end
    endgenerate
    acmira__arbpuf64_latch lat (.A(t[64]), .B(b[64]), .Q(q), .QN(qn));
    assign Q  = (EN === 1'b1) ? q  : 1'bx;
    assign QN = (EN === 1'b1) ? qn : 1'bx;
endmodule
