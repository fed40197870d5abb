# Pins and arcs of a kit cell for the datasheet bench (gen_datasheets.tcl),
# used where a cell's kit_ref has other pin names than the cell: data input
# A0 -> X with S = 0.
pins {
    A0   {direction input}
    A1   {direction input}
    S    {direction input}
    X    {direction output function "(A0&!S)|(A1&S)"}
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
arcs {{A0 X positive_unate}}
