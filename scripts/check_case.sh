#!/bin/bash
# Build one generator test structure and run Magic drc(full), the KLayout
# deck and netgen LVS on it.  Prints one PASS/FAIL line per check.
# usage: check_case.sh tests/cases/<level>/<name>.case build/<level> [damage]
#   damage: poly_space      -> both DRC engines must report poly.2
#           contact_removed -> LVS must report a mismatch
set -u
here=$(cd "$(dirname "$0")" && pwd)
case_file=$1; out=$2; damage=${3:-}
level=$(basename "$(dirname "$case_file")")
name=$(basename "$case_file" .case)${damage:+_$damage}
mkdir -p "$out"
rm -f "$out/$name".{gds,spice,ref.spice,magic_drc.txt,lyrdb,lvs.txt}
if ! CASE=$case_file OUT=$out DAMAGE=$damage "$here/magic.sh" "$here/magic_case.tcl" >"$out/$name.magic.txt" 2>&1 \
   || [ ! -s "$out/$name.gds" ]; then
    echo "FAIL $level/$name build: Magic failed ($(grep -m1 -i error "$out/$name.magic.txt"))"; exit 0
fi
grep -i "snapped" "$out/$name.magic.txt" | sort -u | sed 's/^/  note: /'
mdrc=$(head -1 "$out/$name.magic_drc.txt")
kdrc=$("$here/klayout_drc.sh" "$out/$name.gds" "$name" "$out/$name.lyrdb")
lvs=$("$here/lvs.sh" "$out/$name.spice" "$out/$name.ref.spice" "$name" "$out/$name.lvs.txt")
case "$damage" in
  "")
    [ "$mdrc" = "MAGIC_DRC 0" ] && echo "PASS $level/$name magic_drc" \
        || echo "FAIL $level/$name magic_drc: $mdrc $(tail -n +2 "$out/$name.magic_drc.txt" | tr -s ' \n' ' ')"
    [ "$(echo "$kdrc" | head -1)" = "KLAYOUT_DRC 0" ] && echo "PASS $level/$name klayout_drc" \
        || echo "FAIL $level/$name klayout_drc: $(echo "$kdrc" | tr -s ' \n' ' ')"
    [ "$lvs" = "LVS match" ] && echo "PASS $level/$name lvs" || echo "FAIL $level/$name lvs: $lvs"
    ;;
  poly_space)
    grep -q "poly.2" "$out/$name.magic_drc.txt" && echo "PASS $level/$name caught by magic_drc (poly.2)" \
        || echo "FAIL $level/$name not caught by magic_drc: $mdrc"
    echo "$kdrc" | grep -q "poly.2" && echo "PASS $level/$name caught by klayout_drc (poly.2)" \
        || echo "FAIL $level/$name not caught by klayout_drc: $(echo "$kdrc" | tr -s ' \n' ' ')"
    ;;
  contact_removed)
    [ "$lvs" != "LVS match" ] && echo "PASS $level/$name caught by lvs" \
        || echo "FAIL $level/$name not caught by lvs"
    ;;
esac
