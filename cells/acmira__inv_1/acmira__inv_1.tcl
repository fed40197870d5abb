# acmira__inv_1: Y = !A, two sites (0.96 um), from the parametric inverter
# (acmira::cell::pinv, gen/acmira_cell_pinv.tcl): one finger each, an lvt
# pull-down (as the hs inv_1) and a standard-Vt pull-up.  The lvt nfet keeps
# vt_sp/2 + vt_gate_enc to the VGND rail and rises to the low A pad, which
# limits its width to 0.73.
namespace eval acmira::cell {
    pinv acmira__inv_1 {nf 1 wn 0.78 wp 1.17 ntype nfet_01v8_lvt}
}
