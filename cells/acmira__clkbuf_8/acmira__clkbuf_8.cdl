* acmira__clkbuf_8: X = A (hand-written schematic); XB inner node
.subckt acmira__clkbuf_8 A X VPWR VGND VPB VNB
XMN10 XB A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.45 L=0.15
XMN11 XB A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.45 L=0.15
XMP10 XB A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
XMP11 XB A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
XMN20 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XMN21 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XMN22 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XMN23 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XMN24 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XMN25 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XMN26 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XMN27 X XB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XMP20 X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.05 L=0.15
XMP21 X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.05 L=0.15
XMP22 X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.05 L=0.15
XMP23 X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.05 L=0.15
XMP24 X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.05 L=0.15
XMP25 X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.05 L=0.15
XMP26 X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.05 L=0.15
XMP27 X XB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.05 L=0.15
.ends
