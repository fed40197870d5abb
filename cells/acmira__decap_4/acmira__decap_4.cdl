* acmira__decap_4: decoupling capacitor.  Gate capacitance of a long nfet
* (gate VPWR, channel VGND) and a long pfet (gate VGND, channel VPWR).
.subckt acmira__decap_4 VPWR VGND VPB VNB
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.705 L=0.69
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=0.745 L=0.69
.ends
