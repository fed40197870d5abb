# acmira__cspuf_1: current-starved race PUF bit (13 sites).  EN=0: both
# nodes of the cross-coupled pair precharged to VPWR.  EN=1: each node
# discharges through its own foot nfet, gate VBN biased in subthreshold
# (exponential in the foot's threshold mismatch); the faster path wins and
# the cross-coupled pair latches it.  Y = !Q (read buffer; mirror dummy on
# QB).  Layout: acmira::store::pair (mirror pair).
source [file join [file dirname [file normalize [info script]]] .. .. gen acmira_cell_store.tcl]
namespace eval acmira::cell {
    set r [::acmira::store::pair cspuf acmira__cspuf_1 [T device wmin] 0.55]
    pin EN [dict get $r pins EN] input
    pin VBN [dict get $r pins VBN] input
    pin Y [dict get $r pins Y] output
    end
    ::acmira::store::name_nets $r
}
