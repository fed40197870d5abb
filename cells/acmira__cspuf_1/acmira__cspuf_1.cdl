* acmira__cspuf_1: current-starved race PUF bit (hand-written schematic).
* EN=0 precharge Q=QB=VPWR; EN=1 race: feet TA/TB to VGND, gates on VBN (subthreshold bias).
.subckt acmira__cspuf_1 EN VBN Y VPWR VGND VPB VNB
XPPA Q EN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XPPB QB EN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPA Q QB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPB QB Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMNA Q QB TA VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNB QB Q TB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMFA TA VBN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMFB TB VBN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNY Y Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPY Y Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMND YD QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPD YD QB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
.ends
