# expect: ERROR building acmira__bad_hvt: acmira::cell::diff: cell acmira__bad_hvt: p diffusion .* leaves the p band .* hvt implant: vt_sp/2 \+ vt_gate_enc to the rail
# an hvt pfet as wide as the standard-Vt band: its HVTP would come within
# hvtp.2 of the flipped row's HVTP across the VPWR rail
namespace eval acmira::cell {
    pinv acmira__bad_hvt {nf 1 wn 0.55 wp 1.07 ptype pfet_01v8_hvt}
}
