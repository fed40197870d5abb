# expect: ERROR building acmira__bad_w: cell acmira__bad_w: acmira::cell::diff: parameter w = 0.3 is below the device minimum W 0.36 um for nfet_01v8 \(rule: device wmin_sc_nfet
namespace eval acmira::cell {
    set p [plan]
    begin acmira__bad_w 2
    diff n [expr {[dict get $p ntop]-0.3}] [dict get $p ntop] [list [strip 0] [strip 1]] {VGND -}
    end
}
