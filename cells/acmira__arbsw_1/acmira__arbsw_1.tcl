# acmira__arbsw_1: arbiter switch stage, 8 sites.  Two transmission-gate
# 2:1 muxes with the complementary challenge made inside:
#   C=0: YT = A, YB = B (straight)      C=1: YT = B, YB = A (crossed)
# Body and symmetry argument: acmira::cell::arbsw_body (gen/acmira_cell_arb.tcl).
source [file join $::root gen acmira_cell_arb.tcl]
namespace eval acmira::cell {
    set bal 0.44
    # ring strip pitch 0.47: strips 1 and 3 (A, B) and 0/4 (YT, YB pins)
    # stay over li tracks; inverter pfet 0.79
    lassign [arbsw_body acmira__arbsw_1 8 0.79 0.47 $bal] wn wp
}
