# expect: ERROR building acmira__bad_hvt: acmira::cell::diff: cell acmira__bad_hvt: p diffusion 1.84..2.97 leaves the p band 1.84..2.96 .* hvt implant: vt_sp/2 \+ vt_gate_enc to the rail
# an hvt pfet 0.01 um wider than the hvt band (1.12 um; a standard-Vt pfet of
# 1.13 builds): its HVTP would come within hvtp.2 of the flipped row's HVTP
# across the VPWR rail (limit case: hvt_at_vt_band.tcl)
namespace eval acmira::cell {
    pinv acmira__bad_hvt {nf 1 wn 0.55 wp 1.13 ptype pfet_01v8_hvt}
}
