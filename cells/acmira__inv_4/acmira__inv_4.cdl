* acmira__inv_4: Y = !A (hand-written schematic)
.subckt acmira__inv_4 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.80 L=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.80 L=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.80 L=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.80 L=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.17 L=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.17 L=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.17 L=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.17 L=0.15
.ends
