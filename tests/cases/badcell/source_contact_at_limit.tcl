# expect: builds
# the other side of source_contact_under_pad.tcl: 0.48 um of n diffusion at the
# top of the lifted band leaves exactly one cut (0.17) below the plan's ntop
namespace eval acmira::cell {
    begin acmira__lim_cont 3
    variable lowpad 1
    set p [plan]
    set xs [list [strip 0] [strip 1] [strip 2]]
    diff n [expr {[dict get $p ntop_lp] - 0.48}] [dict get $p ntop_lp] $xs {VGND - VGND}
    end
}
