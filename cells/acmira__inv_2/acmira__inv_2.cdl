* acmira__inv_2: Y = !A (hand-written schematic)
.subckt acmira__inv_2 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.78 L=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.78 L=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.15 L=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.15 L=0.15
.ends
