# Acmira technology table: every invariant of the library, held once.
#
# Every generator, cell source and check reads its numbers from here (Tcl:
# `source tech/acmira.tcl`; Python: scripts/lefcheck/lefcommon.py `tech_value`,
# scripts/faults/damage_gds.py and scripts/signoff/blind_drc.py parse this file).
# Units are micrometres unless a key says otherwise.  Process rules are the
# sky130A values that Magic's drc(full) deck enforces; the generators size
# geometry from them instead of repeating numbers.

namespace eval acmira::tech {
    variable table [dict create]

    # Manufacturing grid; every coordinate the generators write is a multiple.
    dict set table grid 0.005

    # ---- Row / site (abuts the sky130_fd_sc_hs cells of the ORFS sky130hs platform)
    dict set table row height       3.33   ;# row pitch
    dict set table row site_w       0.48   ;# site width
    dict set table row site_name    unit
    dict set table row m1_pitch     0.37   ;# horizontal met1 tracks
    dict set table row m1_offset    0.185
    dict set table row li_pitch     0.48   ;# vertical li1 tracks: x = 0.24 + 0.48k
    dict set table row li_offset    0.24
    dict set table row rail_w       0.49   ;# met1 VPWR/VGND, centred on y=0 and y=height
    dict set table row li_rail_w    0.17   ;# li1 rails, same centres
    dict set table row nwell_y      1.66   ;# nwell and the nsdm/psdm boundary
    dict set table row nwell_ext    0.19   ;# nwell overhang past the cell edge (as hs)
    dict set table row tap_distance 14     ;# max tap-to-tap spacing for tapcell (um)
    dict set table row wellpin_w    0.245  ;# VPB/VNB met1 squares in the LEF, inside the rails
    dict set table row pdn_rail_w   0.48   ;# met1 followpin stripes of the block PDN (as the sky130hs platform's pdn.tcl)

    # ---- Device minima and the allowed device types
    dict set table device lmin         0.15
    dict set table device lmin_pfet_01v8_lvt 0.35
    dict set table device wmin         0.42
    dict set table device wmin_sc_nfet 0.36 ;# nfet under areaid.standardc
    dict set table device logic_wn     0.70 ;# nfet finger of the logic cells (inv, buf, ropuf, arblatch; hs inv_1 0.74)
    dict set table device logic_wp     1.07 ;# pfet finger of the logic cells (hs inv_1 1.12)
    dict set table device types {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}
    # Magic paint type, diffusion, contact, well and body-tap layers per device
    dict set table device magic {
        nfet_01v8     {fet nfet     diff ndiff diffc ndiffc well pwell tap psubdiff tapc psubdiffcont}
        nfet_01v8_lvt {fet nfetlvt  diff ndiff diffc ndiffc well pwell tap psubdiff tapc psubdiffcont}
        pfet_01v8     {fet pfet     diff pdiff diffc pdiffc well nwell tap nsubdiff tapc nsubdiffcont}
        pfet_01v8_hvt {fet pfethvt  diff pdiff diffc pdiffc well nwell tap nsubdiff tapc nsubdiffcont}
        pfet_01v8_lvt {fet pfetlvt  diff pdiff diffc pdiffc well nwell tap nsubdiff tapc nsubdiffcont}
    }

    # ---- sky130A process rules used to size geometry (periphery rules)
    dict set table rule diff_w          0.15  ;# difftap.1
    dict set table rule diff_sp         0.27  ;# difftap.3
    dict set table rule tap_diff_sp     0.13  ;# difftap.9 (butting not used)
    dict set table rule poly_w          0.15  ;# poly.1a
    dict set table rule poly_sp         0.21  ;# poly.2
    dict set table rule poly_endcap     0.13  ;# poly.8
    dict set table rule poly_diff_sp    0.075 ;# poly.4
    dict set table rule diff_ext        0.25  ;# poly.7
    dict set table rule licon           0.17  ;# licon.1
    dict set table rule licon_sp        0.17  ;# licon.2
    dict set table rule licon_gate_sp   0.055 ;# licon.11
    dict set table rule diff_licon_enc  0.04  ;# licon.5a
    dict set table rule diff_licon_enc1 0.06  ;# licon.5c (one direction)
    dict set table rule tap_licon_enc1  0.12  ;# licon.7  (one direction)
    dict set table rule poly_licon_enc  0.05  ;# licon.8
    dict set table rule poly_licon_enc1 0.08  ;# licon.8a (one direction)
    dict set table rule pcon_diff_sp    0.19  ;# licon.14
    dict set table rule pcon_pdiff_sp   0.235 ;# licon.9 + psdm.5a (poly contact to p+ diffusion)
    dict set table rule li_w            0.17  ;# li.1
    dict set table rule li_sp           0.17  ;# li.3
    dict set table rule li_licon_enc1   0.08  ;# li.5 (one direction)
    dict set table rule mcon            0.17  ;# ct.1
    dict set table rule mcon_sp         0.19  ;# ct.2
    dict set table rule m1_w            0.14  ;# m1.1
    dict set table rule m1_sp           0.14  ;# m1.2
    dict set table rule m1_mcon_enc     0.03  ;# m1.4
    dict set table rule m1_mcon_enc1    0.06  ;# m1.5 (one direction)
    dict set table rule via1            0.15  ;# via.1a
    dict set table rule via1_sp         0.17  ;# via.2
    dict set table rule m1_via_enc      0.055 ;# via.4a
    dict set table rule m1_via_enc1     0.085 ;# via.5a (one direction)
    dict set table rule m2_w            0.14  ;# m2.1
    dict set table rule m2_sp           0.14  ;# m2.2
    dict set table rule m2_via_enc      0.055 ;# m2.4
    dict set table rule m2_via_enc1     0.085 ;# m2.5 (one direction)
    dict set table rule nwell_w         0.84  ;# nwell.1
    dict set table rule nwell_pdiff_enc 0.18  ;# diff/tap.8
    dict set table rule nwell_ndiff_sp  0.34  ;# diff/tap.9
    dict set table rule nwell_tap_enc   0.18  ;# diff/tap.10
    dict set table rule nwell_ptap_sp   0.13  ;# diff/tap.11 (we keep 0.34 like ndiff)
    dict set table rule dnwell_w         3.0  ;# dnwell.2 (Magic) / dnwell.1 (KLayout)
    dict set table rule dnwell_sp        6.3  ;# dnwell.3
    dict set table rule dnwell_nwell_sp  4.5  ;# nwell.7: deep n-well to unrelated n-well
    dict set table rule nwell_dnwell_in  1.03 ;# nwell.5a / nwell.6: n-well over the dnwell edge, inside
    dict set table rule nwell_dnwell_out 0.4  ;# nwell.5a: n-well past the dnwell edge, outside
    dict set table rule npc_sp          0.27  ;# npc.2
    dict set table rule npc_enc         0.1   ;# licon.15 (NPC enclosure of poly licon)
    dict set table rule implant_sp      0.38  ;# nsdm.2 / psdm.2
    dict set table rule implant_enc     0.125 ;# nsdm.3 / psdm.3 (around diff and tap)
    dict set table rule vt_sp           0.38  ;# lvtn.2 / hvtp.2 (LVTN, HVTP spacing; half of it to a cell edge)
    dict set table rule vt_gate_enc     0.18  ;# lvtn.4b / hvtp.4 (LVTN, HVTP around the gate; Magic grows the fet by it)
}

# Look up one value: acmira::tech::get row height
proc acmira::tech::get {args} {
    variable table
    if {![dict exists $table {*}$args]} {
        error "acmira tech table: no entry '[join $args /]'"
    }
    return [dict get $table {*}$args]
}
