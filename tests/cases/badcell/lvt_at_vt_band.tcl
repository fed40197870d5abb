# expect: builds
# the widest lvt nfet of an inverter, 0.84 um (n band 0.37..1.21): must build
# (the other side of lvt_outside_vt_band.tcl)
namespace eval acmira::cell {
    pinv acmira__lim_lvt {nf 1 wn 0.84 wp 1.0 ntype nfet_01v8_lvt}
}
