# acmira__dlygate_1: cell description (Tcl dict) for char/characterize.tcl, the
# Liberty/Verilog view scripts (scripts/views/) and the datasheet.
# Characterised from the parasitic netlist build/cells/acmira__dlygate_1/acmira__dlygate_1.pex.spice.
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
# 5.280 x 3.33 um (width = LEF SIZE; checked by scripts/views/build_libs.sh)
area 17.5824
footprint acmira__dlygate
# last load index (pF) = max_capacitance of X
max_capacitance 0.18
# nearest kit cell, extracted from the kit GDS with the same Magic recipe and
# measured with the same bench for the datasheet
kit_ref sky130_fd_sc_hd__dlygate4sd1_1
# settling window at zero load (ns): the cell's own delay (0.5 ns at tt, more
# at ss 100 C) and the slow internal node must settle before the next edge
settle_ns 1.5
