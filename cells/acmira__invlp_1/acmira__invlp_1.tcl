# acmira__invlp_1: Y = !A, low leakage: acmira::cell::pinv
# (gen/acmira_cell_pinv.tcl) with an hvt pull-up (pfet_01v8_hvt) and a
# standard-Vt pull-down (there is no hvt nfet).
namespace eval acmira::cell {
    pinv acmira__invlp_1 {nf 1 wn 0.55 wp 0.84 l 0.18 ptype pfet_01v8_hvt}
}
