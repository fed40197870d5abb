# Kit buffer (two stages, positive_unate; internal node energy counts as internal).
pins {
    A    {direction input}
    X    {direction output function "A"}
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
arcs {
    {A X positive_unate}
}
area 3.7536
footprint sky130_fd_sc_hd__buf
max_capacitance 0.16
