# acmira__tiehi_1: constant 1 on HI (3 sites).  See acmira::cell::tie_body:
# the pfet drain, held on by the nfet whose gate it drives.
namespace eval acmira::cell {
    lassign [tie_body acmira__tiehi_1 0.5 0.75] h l
    pin HI $h output
    end
}
