#!/bin/bash
# Build one deep-n-well pocket case and run Magic drc(full), the KLayout deck
# and netgen LVS; print PASS/FAIL lines.
# usage: dnw_check.sh tests/cases/sqrt/dnw_X.case outdir [nwell_band|pcontact_removed]
set -u
here=$(cd "$(dirname "$0")" && pwd); scripts=$(cd "$here/../../../scripts" && pwd)
case_file=$(realpath "$1"); out=$(realpath -m "$2"); damage=${3:-}
name=$(basename "$case_file" .case)${damage:+_$damage}
mkdir -p "$out"
rm -f "$out/$name".{gds,spice,ref.spice,magic_drc.txt,lyrdb,lvs.txt}
if ! CASE=$case_file OUT=$out DAMAGE=$damage "$scripts/magic.sh" "$here/dnw_case.tcl" >"$out/$name.magic.txt" 2>&1 \
   || [ ! -s "$out/$name.gds" ] || [ ! -s "$out/$name.spice" ]; then
    echo "FAIL sqrt/$name build: Magic failed ($(grep -m1 -i error "$out/$name.magic.txt"))"; exit 0
fi
mdrc=$(head -1 "$out/$name.magic_drc.txt")
kdrc=$("$scripts/klayout_drc.sh" "$out/$name.gds" "$name" "$out/$name.lyrdb")
lvs=$("$scripts/lvs.sh" "$out/$name.spice" "$out/$name.ref.spice" "$name" "$out/$name.lvs.txt")
case "$damage" in
  "")
    [ "$mdrc" = "MAGIC_DRC 0" ] && echo "PASS sqrt/$name magic_drc" \
        || echo "FAIL sqrt/$name magic_drc: $mdrc $(tail -n +2 "$out/$name.magic_drc.txt" | tr -s ' \n' ' ')"
    [ "$(echo "$kdrc" | head -1)" = "KLAYOUT_DRC 0" ] && echo "PASS sqrt/$name klayout_drc" \
        || echo "FAIL sqrt/$name klayout_drc: $(echo "$kdrc" | tr -s ' \n' ' ')"
    [ "$lvs" = "LVS match" ] && echo "PASS sqrt/$name lvs" || echo "FAIL sqrt/$name lvs: $lvs"
    ;;
  nwell_band)
    grep -q "nwell.5a" "$out/$name.magic_drc.txt" && echo "PASS sqrt/$name caught by magic_drc (nwell.5a)" \
        || echo "FAIL sqrt/$name not caught by magic_drc: $mdrc"
    echo "$kdrc" | grep -q "nwell.6" && echo "PASS sqrt/$name caught by klayout_drc (nwell.6)" \
        || echo "FAIL sqrt/$name not caught by klayout_drc: $(echo "$kdrc" | tr -s ' \n' ' ')"
    ;;
  pcontact_removed)
    [ "$lvs" != "LVS match" ] && echo "PASS sqrt/$name caught by lvs" \
        || echo "FAIL sqrt/$name not caught by lvs"
    ;;
esac
