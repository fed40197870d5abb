# Placement helpers for test arrays in Magic: place a cell instance with
# its origin (not its bbox) at x,y (um), orientation N or FS (flipped rows).
proc acmira_place {cell x y {orient N}} {
    box values 0 0 0 0
    getcell $cell
    # getcell puts the instance's bbox corner at the box; re-place by origin
    set id [lindex [what -list] 2 0 0]
    if {$orient eq "FS"} { sideways ; upsidedown ; sideways }
    identify ""
    return
}
