# expect: ERROR building acmira__bad_lvtw: cell acmira__bad_lvtw: acmira::cell::diff: parameter w = 0.4 is below the device minimum W 0.42 um for nfet_01v8_lvt \(rule: device wmin\)
# the 0.36 um standard-cell minimum is for the standard-Vt nfet only
namespace eval acmira::cell {
    pinv acmira__bad_lvtw {nf 1 wn 0.4 wp 0.84 ntype nfet_01v8_lvt}
}
