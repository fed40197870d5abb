# expect: ERROR building acmira__bad_cont: acmira::cell::diff: cell acmira__bad_cont: n diffusion 0.76..1.21: the contact of the strip at x .* less than one licon .* no cut, the strip floats
# a narrow nfet drawn at the top of a lifted inverter's n band: its source
# strips keep their contacts below the plan's ntop, where 0.45 um of
# diffusion leaves no room for one cut (Magic would paint the contact and
# write no licon: the block's LVS found such a floating source)
namespace eval acmira::cell {
    begin acmira__bad_cont 3
    variable lowpad 1
    set p [plan]
    set xs [list [strip 0] [strip 1] [strip 2]]
    diff n [expr {[dict get $p ntop_lp] - 0.45}] [dict get $p ntop_lp] $xs {VGND - VGND}
    end
}
