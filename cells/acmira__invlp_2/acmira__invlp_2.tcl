# acmira__invlp_2: Y = !A, low leakage, two fingers: acmira::cell::pinv
# (gen/acmira_cell_pinv.tcl), hvt pull-up, standard-Vt pull-down.
namespace eval acmira::cell {
    pinv acmira__invlp_2 {nf 2 wn 0.55 wp 0.84 l 0.18 ptype pfet_01v8_hvt}
}
