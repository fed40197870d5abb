# acmira__decap_4: decoupling capacitor (physical-only; Liberty entry with area,
# pg_pins and leakage from build/cells/acmira__decap_4/acmira__decap_4.pex.spice).
kind physical
pins {
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
pin_order {VPWR VGND VPB VNB}
# 1.92 x 3.33 um
area 6.3936
footprint acmira__decap
# decap check: small-signal VPWR-VGND capacitance (fF) and leakage (nW) at
# every corner must lie within these bounds (scripts/views/run_vectors.tcl)
decap_cap_ff {DECAP_CAP}
decap_leak_nw {0 DECAP_LEAK}
