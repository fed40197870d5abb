* test fixture (tests/cases/noise/test_devnoise_fit.py): a device with m=2 (the fit is per
* single device: refused)
.subckt multiplier A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15 m=2
.ends
