# acmira__inv_4: Y = !A, five sites: acmira::cell::pinv (gen/acmira_cell_pinv.tcl),
# four fingers each (S Y S Y S, drains joined high in the middle band), lvt
# pull-down, standard-Vt pull-up.
namespace eval acmira::cell {
    pinv acmira__inv_4 {nf 4 wn 0.80 wp 1.17 ntype nfet_01v8_lvt}
}
