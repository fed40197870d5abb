# expect: ERROR building acmira__bad_band: acmira::cell::diff: cell acmira__bad_band: n diffusion .* leaves the n band .* of the row plan
namespace eval acmira::cell {
    set p [plan]
    begin acmira__bad_band 2
    diff n 0.1 [dict get $p ntop] [list [strip 0] [strip 1]] {VGND -}
    end
}
