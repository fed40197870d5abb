# acmira__hdrtg_2: transmission-gate header switch, 10 sites, twice the
# devices of hdrtg_1 (six gates per type, strips VPWR VSW VPWR VSW VPWR VSW
# VPWR).  The three VSW columns join on met1 tracks 2, 5 and 6 (an mcon on
# each column per track: nine li-met1 cuts on VSW) and every VSW strip keeps
# its full diffusion contact column.
source [file join $::root gen acmira_cell_arb.tcl]
namespace eval acmira::cell {
    lassign [hdr_body acmira__hdrtg_2 10 6 0.46 1.0 0] en cols s
    set xs [list [lindex $s 1] [lindex $s 3] [lindex $s 5]]
    foreach t {2 5 6} {
        foreach x $xs { mc $x [track_y $t] }
        m1h [lindex $xs 0] [lindex $xs end] [track_y $t]
    }
    pin EN $en input
    pin VSW [lindex $cols 0] output
    end
}
