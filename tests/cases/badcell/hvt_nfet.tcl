# expect: ERROR building acmira__bad_hvtn: cell acmira__bad_hvtn: stage 0: parameter ntype = 'nfet_01v8_hvt' is not one of: nfet_01v8, nfet_01v8_lvt
namespace eval acmira::cell {
    pinv acmira__bad_hvtn {nf 1 wn 0.55 wp 0.84 ntype nfet_01v8_hvt}
}
