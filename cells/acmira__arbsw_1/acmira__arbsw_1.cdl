* acmira__arbsw_1: arbiter switch (hand-written schematic).
* C=0: YT=A, YB=B; C=1: YT=B, YB=A.  CB = !C made inside.
.subckt acmira__arbsw_1 A B C YT YB VPWR VGND VPB VNB
XNI CB C VGND VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
XPI CB C VPWR VPB sky130_fd_pr__pfet_01v8 W=0.79 L=0.15
* n band: YT -CB- A -C- YB -CB- B -C- YT
XN0 YT CB A VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
XN1 A C YB VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
XN2 YB CB B VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
XN3 B C YT VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
* p band: YB -CB- A -C- YT -CB- B -C- YB
XP0 YB CB A VPB sky130_fd_pr__pfet_01v8 W=0.795 L=0.15
XP1 A C YT VPB sky130_fd_pr__pfet_01v8 W=0.795 L=0.15
XP2 YT CB B VPB sky130_fd_pr__pfet_01v8 W=0.795 L=0.15
XP3 B C YB VPB sky130_fd_pr__pfet_01v8 W=0.795 L=0.15
.ends
