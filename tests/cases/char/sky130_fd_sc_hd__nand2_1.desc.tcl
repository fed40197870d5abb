# Kit 2-input NAND (exercises side-input sensitisation and 4 leakage states).
pins {
    A    {direction input}
    B    {direction input}
    Y    {direction output function "!(A&B)"}
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
pin_order {A B VGND VNB VPB VPWR Y}
arcs {
    {A Y negative_unate}
    {B Y negative_unate}
}
area 3.7536
footprint sky130_fd_sc_hd__nand2
max_capacitance 0.16
