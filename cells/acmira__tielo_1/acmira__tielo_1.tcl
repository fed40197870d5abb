# acmira__tielo_1: constant 0 on LO (3 sites).  See acmira::cell::tie_body:
# the nfet drain, held on by the pfet whose gate it drives.
namespace eval acmira::cell {
    lassign [tie_body acmira__tielo_1 0.5 0.75] h l
    pin LO $l output
    end
}
