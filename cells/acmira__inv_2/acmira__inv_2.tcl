# acmira__inv_2: Y = !A, three sites: acmira::cell::pinv (gen/acmira_cell_pinv.tcl),
# two fingers each (S Y S), lvt pull-down, standard-Vt pull-up.
namespace eval acmira::cell {
    pinv acmira__inv_2 {nf 2 wn 0.78 wp 1.15 ntype nfet_01v8_lvt}
}
