* acmira__decap_8: decoupling capacitor.  Gate capacitance of a long nfet
* (gate VPWR, channel VGND) and a long pfet (gate VGND, channel VPWR).
.subckt acmira__decap_8 VPWR VGND VPB VNB
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.705 L=2.61
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=0.745 L=2.61
.ends
