# Kit XOR (non_unate arcs: both side-input polarities are simulated and the
# worst value kept).  No pin_order: taken from the .subckt line.
pins {
    A    {direction input}
    B    {direction input}
    X    {direction output function "(A&!B) | (!A&B)"}
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
arcs {
    {A X non_unate}
    {B X non_unate}
}
area 8.7584
footprint sky130_fd_sc_hd__xor2
max_capacitance 0.077
