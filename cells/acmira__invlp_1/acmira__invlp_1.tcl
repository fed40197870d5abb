# acmira__invlp_1: Y = !A, low leakage: acmira::cell::pinv
# (gen/acmira_cell_pinv.tcl) with an hvt pull-up (pfet_01v8_hvt) and a
# standard-Vt pull-down (there is no hvt nfet).
# Sizes: the sky130 models are binned; at 25 C (GMIN 1e-15) a 1.0 um
# pfet_01v8_hvt leaks 1.1 pA/um at L 0.16, 0.33 at 0.18, 0.14 at 0.2, a
# 0.42-0.45 um one 4-5 pA/um at any L: wide hvt pull-ups, L above the minimum.
namespace eval acmira::cell {
    pinv acmira__invlp_1 {nf 1 wn 0.55 wp 1.0 l 0.16 ptype pfet_01v8_hvt}
}
