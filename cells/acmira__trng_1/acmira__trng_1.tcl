# acmira__trng_1: metastable random-bit cell (13 sites).  CLK=0: both nodes
# of the cross-coupled pair are precharged to VPWR (equalised) and the two
# feet are off; CLK=1: precharge released, both feet on, the equalised pair
# discharges symmetrically into metastability and resolves.  Y = !Q (read
# buffer; mirror dummy on QB).  Layout: acmira::store::pair (mirror pair).
source [file join [file dirname [file normalize [info script]]] .. .. gen acmira_cell_store.tcl]
namespace eval acmira::cell {
    set r [::acmira::store::pair trng acmira__trng_1 [T device wmin] 0.55]
    pin CLK [dict get $r pins CLK] input
    pin Y [dict get $r pins Y] output
    end
    ::acmira::store::name_nets $r
}
