* acmira__trng_1: metastable random-bit cell (hand-written schematic).
* CLK=0 precharge Q=QB=VPWR, feet off; CLK=1 release, feet TA/TB to VGND.
.subckt acmira__trng_1 CLK Y VPWR VGND VPB VNB
XPPA Q CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XPPB QB CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPA Q QB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPB QB Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMNA Q QB TA VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNB QB Q TB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMFA TA CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMFB TB CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNY Y Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPY Y Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMND YD QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPD YD QB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
.ends
