* acmira_sqrt -- subthreshold square-root translinear loop, SKY130 1.8 V
* Reference (behaviour only): "A new CMOS current-mode controllable-gain square rooting circuit using MOSFET in subthreshold" (Al-Suhaibani, Al-Absi, 2015), section 2 (Proposed circuit)
* This CDL is the LVS reference for the later layout. W/L in um (total W over nf fingers).
*
* Pins (pin order is the port order of the layout):
*   VDD   1.8 V supply (also biases the deep n-wells of the isolated p-wells)
*   GND   ground / substrate
*   I1    input, current SINK pin: external source pulls I1 out of this node (node "H")
*   I2    bias/gain, current SINK pin: external source pulls I2 out (node "J")
*   I3    bias, current SOURCE pin: external source pushes I3 into this node (node "G", loop feedback node)
*   I5    bias/divider, current SINK pin: external source pulls I5 out (node "F")
*   IOUT  output, sources Iout = sqrt(I1*I2*I3/I5) out of the pin (PMOS mirror)
*
* Loop:  VGS3 + VGS2 + VGS1 = VGS6 + VGS4 + VGS5   =>  I3*I2*I1 = I6*I4*I5, I4 = I6
* Bulk: every loop nfet has bulk = its own source.
*   substrate (bulk GND): M3, M6, M7
*   isolated p-well in deep n-well, bulk = source: M1 (I1), M2 (I2), M4 (E), M5 (I5), MC3 (D3), MC7 (D7)
*   pfets Ma, Mb: one shared n-well tied to VDD.
* Dummies (XD*): one finger (W=3.75 L=0.5) at each end of every matched group's
*   diffusion, gate = drain = source = bulk, so they carry no current.  Each pocket
*   device has its own two (bulks differ, no shared diffusion); the grounded island
*   has two at the ends of the M3/M6 row and two at the ends of M7.

.SUBCKT acmira_sqrt VDD GND I1 I2 I3 I5 IOUT
* left branch: M3 (gate J) at the bottom, cascode MC3 (gate H) sets VDS(M3) = VGS(M3)
XM3  D3 I2 GND GND sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=4
XMC3 I3 I1 D3  D3  sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=4
XM2  VDD I1 I2 I2  sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=4
XM1  VDD I3 I1 I1  sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=4
* right branch: M5 follower, M4 follower, M6 diode (I4 = I6)
XM5  VDD I3 I5 I5  sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=4
XM4  VDD I5 E  E   sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=4
XM6  E   E  GND GND sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=4
* M7 mirrors I6 = I4; cascode MC7 (gate F) sets VDS(M7) = VGS(M6) = VDS(M6)
XM7  D7  E  GND GND sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=4
XMC7 B   I5 D7  D7  sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=4
* output mirror
XMB  B    B VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=6 nf=1
XMA  IOUT B VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=6 nf=1
* end dummies, pocket devices (tied to the pocket's source = bulk)
XDMC3a D3 D3 D3 D3 sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDMC3b D3 D3 D3 D3 sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDM2a  I2 I2 I2 I2 sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDM2b  I2 I2 I2 I2 sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDM1a  I1 I1 I1 I1 sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDM1b  I1 I1 I1 I1 sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDM5a  I5 I5 I5 I5 sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDM5b  I5 I5 I5 I5 sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDM4a  E  E  E  E  sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDM4b  E  E  E  E  sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDMC7a D7 D7 D7 D7 sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDMC7b D7 D7 D7 D7 sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
* end dummies, grounded island (M3/M6 row ends, M7 row ends), tied to GND
XDG1 GND GND GND GND sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDG2 GND GND GND GND sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDG3 GND GND GND GND sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
XDG4 GND GND GND GND sky130_fd_pr__nfet_01v8 W=3.75 L=0.5 nf=1
.ENDS acmira_sqrt
