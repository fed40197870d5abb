#!/bin/bash
# The kit's KLayout DRC deck with feol, beol and offgrid ON (they are off by
# default and the deck then checks nothing).  Prints "KLAYOUT_DRC <n>" and the
# rules hit; exit 0 only when n == 0.
# usage: klayout_drc.sh file.gds topcell report.lyrdb
set -u
gds=$(realpath "$1"); top=$2; rep=$(realpath -m "$3")
klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
    -rd input="$gds" -rd top_cell="$top" -rd report="$rep" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >"${rep%.lyrdb}.klayout.txt" 2>&1
if [ ! -s "$rep" ]; then echo "KLAYOUT_DRC error: no report written for $top (see ${rep%.lyrdb}.klayout.txt)"; exit 2; fi
exec python3 "$(dirname "$0")/lyrdb_count.py" "$rep"
