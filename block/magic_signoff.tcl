# Magic sign-off of a merged block GDS: drc(full) on a flattened copy, and
# connectivity-only hierarchical extraction for LVS.
# env: GDS TOP OUT
set gds $env(GDS); set top $env(TOP); set out $env(OUT)

proc step {m} { puts "STEP $m" }
drc off
gds readonly true
gds read $gds
load $top
select top cell
step read
# ---- DRC, flattened so every error (also those between cells) counts once
flatten ${top}_flat
load ${top}_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
if {$n eq ""} { set n 0 }
set f [open $out/$top.magic_drc.txt w]
puts $f "MAGIC_DRC $n"
foreach {why boxes} [drc listall why] { puts $f "  $why: [llength $boxes]" }
close $f
drc off
step "drc $n"
# ---- extraction (connectivity only), hierarchical: cells become subckts
load $top
select top cell
extract path $out
extract no all
extract all
ext2spice lvs
ext2spice -o $out/$top.ext.spice $top
step extract
quit -noprompt
