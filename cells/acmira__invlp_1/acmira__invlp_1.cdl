* acmira__invlp_1: Y = !A (hand-written schematic)
.subckt acmira__invlp_1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.16
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.1 L=0.16
.ends
