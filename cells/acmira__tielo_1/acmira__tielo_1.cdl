* acmira__tielo_1: LO = 0.  MN pulls LO to VGND with its gate on the internal
* high node HI_N, held high by MP whose gate is LO.
.subckt acmira__tielo_1 LO VPWR VGND VPB VNB
XMN LO HI_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XMP HI_N LO VPWR VPB sky130_fd_pr__pfet_01v8 W=0.75 L=0.15
.ends
