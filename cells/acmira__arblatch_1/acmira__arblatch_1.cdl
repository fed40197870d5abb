* acmira__arblatch_1: SR-latch arbiter, Q = !(A & QN), QN = !(B & Q)
* (hand-written schematic).  XA/XB internal series nodes.
.subckt acmira__arblatch_1 A B Q QN VPWR VGND VPB VNB
XN1A Q A XA VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XN1B XA QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XP1A Q A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
XP1B Q QN VPWR VPB sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
XN2A QN B XB VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XN2B XB Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XP2A QN B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
XP2B QN Q VPWR VPB sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
.ends
