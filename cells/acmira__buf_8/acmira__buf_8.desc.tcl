# acmira__buf_8: cell description (Tcl dict) for char/characterize.tcl, the
# Liberty/Verilog view scripts (scripts/views/) and the datasheet.
# Characterised from the parasitic netlist build/cells/acmira__buf_8/acmira__buf_8.pex.spice.
kind logic
pins {
    A    {direction input}
    X    {direction output function "A"}
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
pin_order {A X VPWR VGND VPB VNB}
arcs {
    {A X positive_unate}
}
# 6.720 x 3.33 um (width = LEF SIZE; checked by scripts/views/build_libs.sh)
area 22.3776
footprint acmira__buf
# last load index (pF) = max_capacitance of X
max_capacitance 1.2
# nearest kit cell, extracted from the kit GDS with the same Magic recipe and
# measured with the same bench for the datasheet
kit_ref sky130_fd_sc_hd__buf_8
