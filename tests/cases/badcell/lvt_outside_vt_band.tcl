# expect: ERROR building acmira__bad_lvt: acmira::cell::diff: cell acmira__bad_lvt: n diffusion 0.36..1.21 leaves the n band 0.37..1.21 .* lvt implant: vt_sp/2 \+ vt_gate_enc to the rail
# an lvt nfet 0.01 um wider than the lvt band of an inverter (0.84 um; a
# standard-Vt nfet of 0.85 builds): its LVTN would come within lvtn.2 of the
# flipped row's LVTN across the VGND rail (limit case: lvt_at_vt_band.tcl)
namespace eval acmira::cell {
    pinv acmira__bad_lvt {nf 1 wn 0.85 wp 1.0 ntype nfet_01v8_lvt}
}
