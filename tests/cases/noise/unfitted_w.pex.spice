* test fixture (tests/cases/noise/test_devnoise_fit.py): a cell netlist whose second
* device (nfet_01v8 w=0.43) has no fit in scripts/noise/devnoise_params.json
.subckt unfitted_w A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.43 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1.07 l=0.15
.ends
