# acmira__cspuf_1: current-starved race PUF bit (15 sites).  EN=0: both
# nodes of the cross-coupled pair precharged to VPWR, the EN switches in
# the discharge paths open (no current from VPWR).  EN=1: each node
# discharges through latch nfet, EN switch and its own foot nfet (gate VBN,
# the bank bias of README.md); the faster path wins and the cross-coupled
# pair latches it.  Y = !Q (read buffer; mirror dummy on QB).  Layout:
# acmira::store::pair (mirror pair).
source [file join [file dirname [file normalize [info script]]] .. .. gen acmira_cell_store.tcl]
namespace eval acmira::cell {
    set r [::acmira::store::pair cspuf acmira__cspuf_1 [T device wmin] 0.55]
    pin EN [dict get $r pins EN] input
    pin VBN [dict get $r pins VBN] input
    pin Y [dict get $r pins Y] output
    end
    ::acmira::store::name_nets $r
}
