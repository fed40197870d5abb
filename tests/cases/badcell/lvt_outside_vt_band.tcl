# expect: ERROR building acmira__bad_lvt: acmira::cell::diff: cell acmira__bad_lvt: n diffusion .* leaves the n band .* lvt implant: vt_sp/2 \+ vt_gate_enc to the rail
# an lvt nfet as wide as the standard-Vt band: its LVTN would come within
# lvtn.2 of the flipped row's LVTN across the VGND rail
namespace eval acmira::cell {
    pinv acmira__bad_lvt {nf 1 wn 0.7 wp 1.0 ntype nfet_01v8_lvt}
}
