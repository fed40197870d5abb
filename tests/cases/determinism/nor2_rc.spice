* Hand-written test input for scripts/signoff/canon_check.py: a NOR2 in the
* form of Magic's R+C extraction (ext2spice extresist on): subnodes N.tK at
* device terminals, N.nK inside a net's resistor network, capacitors to the
* substrate node VNB on every node.  VPWR.n0 and VPWR.n1 are symmetric (same
* resistors, same capacitance): only the search over tied labellings can name
* them.  Values are made up; not an extraction of any layout.
.subckt nor2 A B Y VPWR VGND VPB VNB
X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.15
X1 Y.t1 B.t0 VGND.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.15
X2 Y.t2 A.t1 M VPB.t0 sky130_fd_pr__pfet_01v8 ad=0.1485 pd=1.64 as=0.1485 ps=1.64 w=0.55 l=0.15
X3 M B.t1 VPWR.t0 VPB.t1 sky130_fd_pr__pfet_01v8 ad=0.1485 pd=1.64 as=0.1485 ps=1.64 w=0.55 l=0.15
R0 VGND VGND.n0 10.5
R1 VGND.n0 VGND.t0 5.25
R2 VGND.n0 VGND.t1 5.25
R3 Y Y.n0 20.4
R4 Y.n0 Y.t0 7.1
R5 Y.n0 Y.t1 7.1
R6 Y Y.n1 15.3
R7 Y.n1 Y.t2 9.8
R8 A A.n0 30.2
R9 A.n0 A.t0 12.6
R10 A.n0 A.t1 14.9
R11 B B.t0 25.5
R12 B B.t1 25.5
R13 VPWR VPWR.n0 4.4
R14 VPWR VPWR.n1 4.4
R15 VPWR.n0 VPWR.t0 6.2
R16 VPWR.n1 VPWR.t0 6.2
R17 VPB VPB.t0 577.8
R18 VPB.t0 VPB.t1 689.5
R19 VNB VNB.t0 2200
R20 VNB VNB.t1 2200
C0 A Y 0.05124f
C1 B Y 0.04217f
C2 A B 0.01033f
C3 Y VPWR 0.03105f
C4 M Y 0.00712f
C5 A VNB 0.0201f
C6 A.n0 VNB 0.0153f
C7 A.t0 VNB 0.0102f
C8 A.t1 VNB 0.0114f
C9 B VNB 0.0198f
C10 B.t0 VNB 0.0101f
C11 B.t1 VNB 0.0101f
C12 Y VNB 0.0302f
C13 Y.n0 VNB 0.0204f
C14 Y.n1 VNB 0.0123f
C15 Y.t0 VNB 0.0082f
C16 Y.t1 VNB 0.0082f
C17 Y.t2 VNB 0.0091f
C18 VPWR VNB 0.0411f
C19 VPWR.n0 VNB 0.005f
C20 VPWR.n1 VNB 0.005f
C21 VPWR.t0 VNB 0.0072f
C22 VGND VNB 0.0385f
C23 VGND.n0 VNB 0.0121f
C24 VGND.t0 VNB 0.0063f
C25 VGND.t1 VNB 0.0063f
C26 M VNB 0.0044f
C27 VPB VNB 0.0655f
C28 VPB.t0 VNB 0.1168f
C29 VPB.t1 VNB 0.1168f
.ends
