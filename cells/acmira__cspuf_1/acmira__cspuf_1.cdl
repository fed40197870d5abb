* acmira__cspuf_1: current-starved race PUF bit (hand-written schematic).
* EN=0 precharge Q=QB=VPWR (EN switches open: no current from VPWR).
* EN=1 race, each side: latch nfet -> EN switch -> foot (gate VBN, bank bias) -> VGND.
.subckt acmira__cspuf_1 EN VBN Y VPWR VGND VPB VNB
XPPA Q EN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XPPB QB EN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPA Q QB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPB QB Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMNA Q QB TA VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNB QB Q TB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMEA TA EN SA VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMEB TB EN SB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMFA SA VBN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMFB SB VBN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNY Y Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPY Y Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMND YD QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPD YD QB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
.ends
