#!/bin/bash
# Per-stage timing of the last `make test`: summed wall time of the stage's
# jobs (they run in parallel, so the sum can exceed the elapsed time).
[ -f build/timing.log ] || exit 0
echo
echo "== timing by stage (sum of job wall times, s) =="
awk '{t[$1]+=$2; n[$1]++} END {for (s in t) printf "  %-18s %8.1f s  %4d jobs\n", s, t[s], n[s]}' build/timing.log | sort -k2 -nr
[ -f build/test.start ] && echo "  elapsed            $(( $(date +%s) - $(cat build/test.start) )) s on $(nproc) cores"
