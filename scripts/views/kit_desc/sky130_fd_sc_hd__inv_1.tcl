# Pins and arcs of a kit cell for the datasheet bench (gen_datasheets.tcl),
# used where a cell's kit_ref has other pin names than the cell.
pins {
    A    {direction input}
    Y    {direction output function "!A"}
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
arcs {{A Y negative_unate}}
