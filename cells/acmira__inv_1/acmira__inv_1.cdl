* acmira__inv_1: Y = !A (hand-written schematic)
.subckt acmira__inv_1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.78 L=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.17 L=0.15
.ends
