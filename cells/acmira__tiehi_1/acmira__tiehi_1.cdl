* acmira__tiehi_1: HI = 1.  MP drives HI from VPWR with its gate on the
* internal low node LO_N, held low by MN whose gate is HI.
.subckt acmira__tiehi_1 HI VPWR VGND VPB VNB
XMP HI LO_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.75 L=0.15
XMN LO_N HI VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends
