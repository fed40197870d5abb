# acmira__hdrtg_1: transmission-gate header switch, 6 sites.  VSW = VPWR
# while EN = 1 (nfets gate EN, pfets gate ENB = !EN from the cell's own
# inverter), VSW floating while EN = 0.  Two gates per device type around one
# VSW strip (acmira::cell::hdr_body).  The x1 output: the nfet side of the
# VSW strip has a single contact at one point; the pfet side (which carries
# the current near VPWR) keeps its full contact column.
source [file join $::root gen acmira_cell_arb.tcl]
namespace eval acmira::cell {
    lassign [hdr_body acmira__hdrtg_1 6 2 0.46 1.0 1] en cols
    pin EN $en input
    pin VSW [lindex $cols 0] output
    end
}
