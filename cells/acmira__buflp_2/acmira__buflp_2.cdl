* acmira__buflp_2: X = A (hand-written schematic); XB inner node
.subckt acmira__buflp_2 A X VPWR VGND VPB VNB
XMN1 XB A VGND VNB sky130_fd_pr__nfet_01v8 W=0.45 L=0.2
XMP1 XB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.2
XMN20 X XB VGND VNB sky130_fd_pr__nfet_01v8 W=0.45 L=0.2
XMN21 X XB VGND VNB sky130_fd_pr__nfet_01v8 W=0.45 L=0.2
XMP20 X XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.2
XMP21 X XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.2
.ends
