# Cell description for the kit inverter sky130_fd_sc_hd__inv_1 (Tcl dict).
# Used by char/Makefile `test` to characterise a kit netlist and compare
# against the kit Liberty.
pins {
    A    {direction input}
    Y    {direction output function "!A"}
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
pin_order {A VGND VNB VPB VPWR Y}
arcs {
    {A Y negative_unate}
}
# 1.38 x 2.72 um
area 3.7536
footprint sky130_fd_sc_hd__inv
# last load index; the kit uses 0.181 pF for inv_1
max_capacitance 0.18
