* acmira__dlygate_1: X = A (hand-written schematic); N1, N2, N3 inner nodes
.subckt acmira__dlygate_1 A X VPWR VGND VPB VNB
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.45 L=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.45 L=0.15
XMN2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.45 L=0.5
XMP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.45 L=0.5
XMN3 N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.45 L=0.5
XMP3 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.45 L=0.5
XMN4 X N3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XMP4 X N3 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends
