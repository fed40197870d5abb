# expect: builds
# the widest hvt pfet, 1.12 um (p band 1.84..2.96): must build (the other
# side of hvt_outside_vt_band.tcl)
namespace eval acmira::cell {
    pinv acmira__lim_hvt {nf 1 wn 0.55 wp 1.12 ptype pfet_01v8_hvt}
}
