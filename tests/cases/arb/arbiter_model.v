// Behavioural model of the arbiter PUF bit (issue 6 "Proof"), used by
// scripts/arb/offset_proof.py against the extracted ngspice bench.
//
//   arbiter_puf : N stages of the generated cell model acmira__arbsw_2
//                 (cells/acmira__arbsw_2/acmira__arbsw_2.v, not copied here:
//                 straight for C=0, crossed for C=1, each path inverting;
//                 per-arc delays from its specify block = the Liberty:
//                 compile with -gspecify and -Ttyp (tt, 25 C) or -Tmax
//                 (ss, 100 C)), T[N] into latch input A, B[N] into B.
//   arb_latch   : the SR (cross-coupled NAND2) arbiter acmira__arblatch_1
//                 as a decision by arrival order.  Rest (A=B=0): Q=QN=1.
//                 The first input to rise pulls its output low (A first:
//                 Q=0, QN=1) and the decision holds while both are high.
//                 BIAS_PS is the latch's own bias: A wins when
//                 t(B) - t(A) > BIAS_PS.  An exact tie gives Q=QN=X
//                 (unresolved), never a silent pick.
//                 (The generated acmira__arblatch_1.v is combinational and
//                 reads Q=QN=1 for A=B=1; it cannot hold a decision.)
//   arbiter_tb  : bench.  Plusargs:
//                   +offset_ps=<real>  the injected offset: the edge enters
//                                      the bottom path input B[0] offset_ps
//                                      after the top path input T[0]
//                                      (positive: top path leads)
//                   +chfile=<path>     challenges, one a line, N chars of
//                                      0/1, stage 0 first (as
//                                      tests/cases/arb/challenges.txt,
//                                      without its comment lines)
//                   +blind=1           control only: every stage driven
//                                      straight whatever the challenge
//                 Prints per challenge:
//                   R <index> <challenge> <bit> <t(B)-t(A) at the latch, ps>
//                 bit = 1 when Q ends low and QN high (the top path's edge,
//                 into latch input A, won; as scripts/arb/mc.py), 0 for
//                 the opposite, X otherwise.
`timescale 1ps/1fs

module arb_latch #(parameter real TPD_FALL_PS = 109.0,   // A->Q fall, tt Liberty
                   parameter real TPD_RISE_PS = 119.0,   // A->Q rise, tt Liberty
                   parameter real BIAS_PS = 0.0)
                  (input A, input B, output reg Q, output reg QN);
    realtime ta, tb;
    reg a_q, b_q;
    real d;
    initial begin
        Q = 1'b1; QN = 1'b1; a_q = 1'b0; b_q = 1'b0; ta = 0; tb = 0;
    end
    always @(A or B) begin
        if (A === 1'b1 && a_q !== 1'b1) ta = $realtime;
        if (B === 1'b1 && b_q !== 1'b1) tb = $realtime;
        a_q = A; b_q = B;
        case ({A, B})
            2'b00: begin Q <= #(TPD_RISE_PS) 1'b1; QN <= #(TPD_RISE_PS) 1'b1; end
            2'b10: begin Q <= #(TPD_FALL_PS) 1'b0; QN <= #(TPD_RISE_PS) 1'b1; end
            2'b01: begin Q <= #(TPD_RISE_PS) 1'b1; QN <= #(TPD_FALL_PS) 1'b0; end
            2'b11: begin
                // both high: the decision of the race (first arrival)
                d = tb - ta - BIAS_PS;
                if (d > 0.0)      begin Q <= #(TPD_FALL_PS) 1'b0; QN <= #(TPD_RISE_PS) 1'b1; end
                else if (d < 0.0) begin Q <= #(TPD_RISE_PS) 1'b1; QN <= #(TPD_FALL_PS) 1'b0; end
                else              begin Q <= #(TPD_FALL_PS) 1'bx; QN <= #(TPD_FALL_PS) 1'bx; end
            end
            default: begin Q <= #(TPD_FALL_PS) 1'bx; QN <= #(TPD_FALL_PS) 1'bx; end
        endcase
    end
endmodule

module arbiter_puf #(parameter N = 16, parameter real LATCH_BIAS_PS = 0.0)
                    (input ET, input EB, input [N-1:0] C, output Q, output QN);
    // C[k] is the challenge bit of stage k
    wire [N:0] t, b;
    assign t[0] = ET;
    assign b[0] = EB;
    genvar k;
    generate
        for (k = 0; k < N; k = k + 1) begin : st
            acmira__arbsw_2 s (.A(t[k]), .B(b[k]), .C(C[k]), .YT(t[k+1]), .YB(b[k+1]));
        end
    endgenerate
    arb_latch #(.BIAS_PS(LATCH_BIAS_PS)) latch (.A(t[N]), .B(b[N]), .Q(Q), .QN(QN));
endmodule

module arbiter_tb;
    parameter N = 16;
    parameter real BASE_PS = 1000.0;     // edge time of the top path input
    parameter real SETTLE_PS = 8000.0;   // rest / race window (> 2 chain delays, ss)
    real off;
    integer blind, fd, idx, r, k;
    reg [8*256-1:0] chfile;
    reg [8*N-1:0] s;
    reg [N-1:0] c;
    reg et, eb;
    wire q, qn;
    arbiter_puf #(.N(N)) dut (.ET(et), .EB(eb), .C(c), .Q(q), .QN(qn));
    initial begin
        if (!$value$plusargs("offset_ps=%f", off)) begin
            $display("ERROR +offset_ps= missing"); $finish;
        end
        if (!$value$plusargs("chfile=%s", chfile)) begin
            $display("ERROR +chfile= missing"); $finish;
        end
        if (!$value$plusargs("blind=%d", blind)) blind = 0;
        if (off <= -BASE_PS || off >= SETTLE_PS / 2) begin
            $display("ERROR offset_ps %f out of range", off); $finish;
        end
        fd = $fopen(chfile, "r");
        if (fd == 0) begin $display("ERROR cannot open challenges"); $finish; end
        idx = 0;
        et = 1'b0; eb = 1'b0; c = {N{1'b0}};
        while (!$feof(fd)) begin
            s = 0;
            r = $fscanf(fd, "%s\n", s);
            if (r == 1) begin
                for (k = 0; k < N; k = k + 1) begin
                    if (s[8*(N-1-k) +: 8] == "1") c[k] = 1'b1;
                    else if (s[8*(N-1-k) +: 8] == "0") c[k] = 1'b0;
                    else begin $display("ERROR bad challenge %0s", s); $finish; end
                end
                if (blind) c = {N{1'b0}};
                et = 1'b0; eb = 1'b0;
                #(SETTLE_PS);                 // chain and latch at rest
                fork
                    begin #(BASE_PS) et = 1'b1; end
                    begin #(BASE_PS + off) eb = 1'b1; end
                join
                #(SETTLE_PS);
                $display("R %0d %0s %s %.3f", idx, s,
                         (q === 1'b0 && qn === 1'b1) ? "1" : (q === 1'b1 && qn === 1'b0) ? "0" : "X",
                         dut.latch.tb - dut.latch.ta);
                idx = idx + 1;
            end
        end
        $fclose(fd);
        $display("DONE %0d", idx);
        $finish;
    end
endmodule
