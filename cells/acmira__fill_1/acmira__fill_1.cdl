* acmira__fill_1: filler, no devices; rails and wells stay separate nodes.
* acmira-connect: VPWR VGND VPB VNB
.subckt acmira__fill_1 VPWR VGND VPB VNB
.ends
