* acmira__ropuf_1: ring-oscillator PUF stage, Y = !(A & EN) (hand-written schematic)
.subckt acmira__ropuf_1 A EN Y VPWR VGND VPB VNB
XNA Y A X VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XNE X EN VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
XPE Y EN VPWR VPB sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
.ends
