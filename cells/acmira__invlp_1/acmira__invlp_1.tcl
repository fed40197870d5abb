# acmira__invlp_1: Y = !A, low leakage: acmira::cell::pinv
# (gen/acmira_cell_pinv.tcl) with an hvt pull-up (pfet_01v8_hvt) and a
# standard-Vt pull-down (there is no hvt nfet).
# Sizes: the sky130 models are binned; at 25 C (GMIN 1e-15) a 1.0 um
# pfet_01v8_hvt leaks 1.1 pA/um at L 0.16, 0.33 at 0.18, 0.14 at 0.2, a
# 0.42-0.45 um one 4-5 pA/um at any L: wide hvt pull-ups, L above the minimum.
# The nfet (standard Vt) leaks with output high: at tt 25 C 0.5 um leaks 0.12 pW
# at L 0.16 (0.11 at 0.18, which needs a third site), 0.55 um 0.24 pW at L 0.16
# and 0.44 pW at 0.18 (other bins); hd inv_1 0.21 pW.  reports/kit_fo4.md has
# every input state and corner.
namespace eval acmira::cell {
    pinv acmira__invlp_1 {nf 1 wn 0.5 wp 1.1 l 0.16 ptype pfet_01v8_hvt}
}
