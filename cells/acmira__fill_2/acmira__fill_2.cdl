* acmira__fill_2: filler, no devices; rails and wells stay separate nodes.
* acmira-connect: VPWR VGND VPB VNB
.subckt acmira__fill_2 VPWR VGND VPB VNB
.ends
