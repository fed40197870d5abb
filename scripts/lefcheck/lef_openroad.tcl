# Load the hs tech LEF and our library LEF in OpenROAD; report what was read.
# usage: TLEF=<tech.lef> OURLEF=<acmira.lef> openroad -exit -no_init lef_openroad.tcl
# (run it through lef_openroad.py, which judges the log)
# Prints, after the marker line, one line per master of our LEF:
#   LEFCHECK_MASTER <name> site <site> w <dbu> h <dbu> dbu <dbu/um>
#   LEFCHECK_PIN <master> <pin> <layer> <layer> ...   (layer of every port shape)
read_lef $::env(TLEF)
puts "LEFCHECK_MARK read_lef ours"
read_lef $::env(OURLEF)
set db [ord::get_db]
set dbu [[$db getTech] getDbUnitsPerMicron]
set lib [lindex [$db getLibs] end]
puts "LEFCHECK_LIB [$lib getName] masters [llength [$lib getMasters]]"
foreach m [$lib getMasters] {
    set site [$m getSite]
    set sname [expr {$site eq "NULL" || $site eq "" ? "none" : [$site getName]}]
    puts "LEFCHECK_MASTER [$m getName] site $sname w [$m getWidth] h [$m getHeight] dbu $dbu"
    foreach t [$m getMTerms] {
        set layers {}
        foreach p [$t getMPins] {
            foreach b [$p getGeometry] {
                set l [$b getTechLayer]
                lappend layers [expr {$l eq "NULL" || $l eq "" ? "none" : [$l getName]}]
            }
        }
        puts "LEFCHECK_PIN [$m getName] [$t getName] $layers"
    }
}
puts "LEFCHECK_DONE"
