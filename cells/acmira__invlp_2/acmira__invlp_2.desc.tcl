# acmira__invlp_2: cell description (Tcl dict) for char/characterize.tcl, the
# Liberty/Verilog view scripts (scripts/views/) and the datasheet.
# Characterised from the parasitic netlist build/cells/acmira__invlp_2/acmira__invlp_2.pex.spice.
kind logic
pins {
    A    {direction input}
    Y    {direction output function "!A"}
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
pin_order {A Y VPWR VGND VPB VNB}
arcs {
    {A Y negative_unate}
}
# 1.440 x 3.33 um (width = LEF SIZE; checked by scripts/views/build_libs.sh)
area 4.7952
footprint acmira__invlp
# last load index (pF) = max_capacitance of Y
max_capacitance 0.25
# nearest kit cell, extracted from the kit GDS with the same Magic recipe and
# measured with the same bench for the datasheet
kit_ref sky130_fd_sc_hd__inv_2
