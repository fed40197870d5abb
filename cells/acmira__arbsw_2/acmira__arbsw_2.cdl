* acmira__arbsw_2: restoring arbiter switch (hand-written schematic).
* C=0: YT=!A, YB=!B; C=1: YT=!B, YB=!A.  CB = !C made inside; MT/MB are the
* mux outputs (the arbsw_1 ring), each driving its own inverter.
.subckt acmira__arbsw_2 A B C YT YB VPWR VGND VPB VNB
XNI CB C VGND VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
XPI CB C VPWR VPB sky130_fd_pr__pfet_01v8 W=0.79 L=0.15
* n band: MT -CB- A -C- MB -CB- B -C- MT
XN0 MT CB A VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
XN1 A C MB VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
XN2 MB CB B VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
XN3 B C MT VNB sky130_fd_pr__nfet_01v8 W=0.425 L=0.15
* p band: MB -CB- A -C- MT -CB- B -C- MB
XP0 MB CB A VPB sky130_fd_pr__pfet_01v8 W=0.795 L=0.15
XP1 A C MT VPB sky130_fd_pr__pfet_01v8 W=0.795 L=0.15
XP2 MT CB B VPB sky130_fd_pr__pfet_01v8 W=0.795 L=0.15
XP3 B C MB VPB sky130_fd_pr__pfet_01v8 W=0.795 L=0.15
* output drivers
XNT YT MT VGND VNB sky130_fd_pr__nfet_01v8 W=0.705 L=0.15
XPT YT MT VPWR VPB sky130_fd_pr__pfet_01v8 W=1.075 L=0.15
XNB YB MB VGND VNB sky130_fd_pr__nfet_01v8 W=0.705 L=0.15
XPB YB MB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.075 L=0.15
.ends
