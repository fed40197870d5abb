# acmira__tap_1: well and substrate tap, one site (CLASS CORE WELLTAP).
# A p+ tap strip under VGND ties the pwell (VNB); an n+ strip under VPWR
# ties the nwell (VPB).  Each strip is one licon wide on li track 0, its li
# joined to the rail.
namespace eval acmira::cell {
    set p [plan]
    begin acmira__tap_1 1
    set x [track_x 0]
    set h [expr {[R licon]/2.0}]
    # strip extents: the implant around each tap keeps implant spacing to a
    # neighbour's opposite-half implant, which (as in the hs cells) may run
    # right up to the nwell edge
    set ie [expr {[R implant_sp] + [R implant_enc]}]
    set pt0 [dict get $p nbot]
    set pt1 [expr {[T row nwell_y] - $ie}]
    set nt0 [expr {[T row nwell_y] + $ie}]
    set nt1 [dict get $p ptop]
    ::acmira::gen::tap_body ptap [expr {$x-$h}] $pt0 [expr {$x+$h}] $pt1 0
    ::acmira::gen::tap_body ntap [expr {$x-$h}] $nt0 [expr {$x+$h}] $nt1 0
    li [expr {$x-$h}] 0 [expr {$x+$h}] $pt1
    li [expr {$x-$h}] $nt0 [expr {$x+$h}] [T row height]
    # implants: p+ around the ptap, n+ around the ntap, and the neighbours'
    # bands continued beyond the taps (n+ at the VGND rail, p+ at VPWR)
    set ie [R implant_enc]
    set ne [T row nwell_ext]
    set W [T row site_w]
    variable hints
    set hints [dict create \
        NSDM [list [list 0 [expr {-$ne}] $W [expr {$pt0-$ie}]] [list 0 [expr {$nt0-$ie}] $W [expr {$nt1+$ie}]]] \
        PSDM [list [list 0 [expr {$pt0-$ie}] $W [expr {$pt1+$ie}]] [list 0 [expr {$nt1+$ie}] $W [expr {[T row height]+$ne}]]]]
    end
    property LEFclass "CORE WELLTAP"
}
