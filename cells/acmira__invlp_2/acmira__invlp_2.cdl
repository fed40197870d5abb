* acmira__invlp_2: Y = !A (hand-written schematic)
.subckt acmira__invlp_2 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.45 L=0.18
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.45 L=0.18
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.18
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.18
.ends
