# expect: ERROR building acmira__bad_l: cell acmira__bad_l: acmira::cell::diff: parameter l = 0.1 is below the device minimum L 0.15 um for pfet_01v8 \(rule: device lmin\)
namespace eval acmira::cell {
    set p [plan]
    begin acmira__bad_l 2
    diff p [dict get $p pbot] [expr {[dict get $p pbot]+0.6}] [list [strip 0] [strip 1]] {VPWR -} 0.1
    end
}
