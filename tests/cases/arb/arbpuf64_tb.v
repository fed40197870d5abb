// Bench of the macro model macro/acmira__arbpuf64_model.v for
// scripts/arb/offset_macro.py.  Compile with -Parbpuf64_tb.OFFSET_PS=<ps>.
// Plusargs: +chfile=<path> (64-char 0/1 lines, stage 0 first),
//           +blind=1 (control: every stage straight whatever the challenge).
// Prints per challenge: R <index> <challenge> <bit> <t(B)-t(A) at the latch, ps>
// bit = 1 when Q ends low and QN high (the top path won), 0 for the
// opposite, X otherwise; then checks EN low gives Q = QN = x (line E).
`timescale 1ns / 1ps
module arbpuf64_tb;
    parameter real OFFSET_PS = 0.0;
    integer blind, fd, idx, r, k;
    reg [8*256-1:0] chfile;
    reg [8*64-1:0] s;
    reg [63:0] c;
    reg trig, en;
    wire q, qn;
    acmira__arbpuf64 #(.OFFSET_PS(OFFSET_PS)) dut (.TRIG(trig), .EN(en), .C(c), .Q(q), .QN(qn));
    initial begin
        if (!$value$plusargs("chfile=%s", chfile)) begin $display("ERROR +chfile= missing"); $finish; end
        if (!$value$plusargs("blind=%d", blind)) blind = 0;
        fd = $fopen(chfile, "r");
        if (fd == 0) begin $display("ERROR cannot open challenges"); $finish; end
        idx = 0; trig = 1'b0; en = 1'b1; c = 64'b0;
        while (!$feof(fd)) begin
            s = 0;
            r = $fscanf(fd, "%s\n", s);
            if (r == 1) begin
                for (k = 0; k < 64; k = k + 1) begin
                    if (s[8*(63-k) +: 8] == "1") c[k] = 1'b1;
                    else if (s[8*(63-k) +: 8] == "0") c[k] = 1'b0;
                    else begin $display("ERROR bad challenge %0s", s); $finish; end
                end
                if (blind) c = 64'b0;
                trig = 1'b0;
                #30;
                trig = 1'b1;
                #30;
                $display("R %0d %0s %s %.3f", idx, s,
                         (q === 1'b0 && qn === 1'b1) ? "1" : (q === 1'b1 && qn === 1'b0) ? "0" : "X",
                         (dut.lat.tb - dut.lat.ta) * 1000.0);
                idx = idx + 1;
            end
        end
        en = 1'b0; #1;
        $display("E %s %s", (q === 1'bx) ? "x" : "v", (qn === 1'bx) ? "x" : "v");
        $fclose(fd);
        $display("DONE %0d", idx);
        $finish;
    end
endmodule
