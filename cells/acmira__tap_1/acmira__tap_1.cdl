* acmira__tap_1: well tap.  No devices: the p+ tap ties VNB to VGND and the
* n+ tap ties VPB to VPWR, so extraction must merge them into two nodes.
* acmira-connect: VPWR=VPB VGND=VNB
.subckt acmira__tap_1 VPWR VGND VPB VNB
.ends
