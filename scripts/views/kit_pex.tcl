# Parasitic extraction of a kit standard cell from the kit GDS, with the same
# Magic recipe as scripts/build_cell.tcl uses for our cells (R+C, extresist
# tolerance 10, cthresh/rthresh 0), so datasheet comparisons use the same
# bench after extraction.  The kit GDS is read in place; output (GDS-derived
# .mag/.ext/.pex.spice) goes to OUT under build/, never committed.
# env: KITGDS (kit library GDS), CELLS (kit cell names), OUT (folder);
# writes OUT/<cell>.pex.spice for each
set out [file normalize $env(OUT)]
file mkdir $out
cd $out
gds readonly true
gds read $env(KITGDS)
foreach cell $env(CELLS) {
    load $cell

    select top cell
    # kit pins are labels on li1/met1; keep port order of the labels
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice $cell
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o $cell.pex.spice $cell
}
quit -noprompt
