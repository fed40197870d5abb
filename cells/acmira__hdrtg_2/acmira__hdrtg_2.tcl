# acmira__hdrtg_2: transmission-gate header switch, 8 sites, twice the
# devices of hdrtg_1 (four gates per type, strips VPWR VSW VPWR VSW VPWR).
# The two VSW columns join on met1 tracks 2, 5 and 6 (an mcon on each column
# per track: six li-met1 cuts on VSW) and every VSW strip keeps its full
# diffusion contact column.
source [file join $::root gen acmira_cell_arb.tcl]
namespace eval acmira::cell {
    lassign [hdr_body acmira__hdrtg_2 8 4 0.46 1.0 0] en cols s
    set xa [lindex $s 1]; set xb [lindex $s 3]
    foreach t {2 5 6} {
        mc $xa [track_y $t]; mc $xb [track_y $t]; m1h $xa $xb [track_y $t]
    }
    pin EN $en input
    pin VSW [lindex $cols 0] output
    end
}
