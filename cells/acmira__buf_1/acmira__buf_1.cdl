* acmira__buf_1: X = A (hand-written schematic); XB inner node
.subckt acmira__buf_1 A X VPWR VGND VPB VNB
XMN1 XB A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XMP1 XB A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMN2 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15
XMP2 X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
.ends
