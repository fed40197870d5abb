# acmira__tiehi_1: tie cell, HI = constant 1.  No timing arcs; leakage is
# characterised from build/cells/acmira__tiehi_1/acmira__tiehi_1.pex.spice.
kind tie
pins {
    HI   {direction output function "1"}
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
pin_order {HI VPWR VGND VPB VNB}
# 1.44 x 3.33 um
area 4.7952
footprint acmira__tiehi
max_capacitance 0.2
# DC check (tests/cases/vectors, scripts/views/run_vectors.tcl): with
# tie_load_ua microamps drawn from (HI) / pushed into (LO) the output, the
# output must stay within tie_margin_v of its rail, at every corner.
tie_load_ua 10
tie_margin_v 0.09
