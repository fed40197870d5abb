#!/bin/bash
# Every invariant of the row and the device minima lives only in
# tech/acmira.tcl: no generator or cell source may repeat its number.
cd "$(dirname "$0")/.."
vals=$(tclsh <<'TCL'
source tech/acmira.tcl
foreach sec {row device} {
    dict for {k v} [acmira::tech::get $sec] {
        if {[string is double -strict $v] && $v != 0} { puts "$sec.$k $v" }
    }
}
TCL
)
# comment lines may quote a number (e.g. a cell size in a desc file)
srcs=${SRCS:-$(ls gen/*.tcl cells/*/*.tcl 2>/dev/null)}
fail=0
while read -r key v; do
    # the number as written, not as part of a longer number
    hits=$(grep -nE "(^|[^0-9.])${v//./\\.}([^0-9]|$)" $srcs | grep -vE '^[^:]+:[0-9]+:\s*#' | head -3)
    if [ -n "$hits" ]; then
        echo "FAIL invariants/$key: $v repeated outside tech/acmira.tcl: $(echo $hits | tr '\n' ' ')"; fail=1
    fi
done <<< "$vals"
[ $fail = 0 ] && echo "PASS invariants/numbers_only_in_tech_table ($(echo "$vals" | wc -l) invariants, $(echo $srcs | wc -w) sources)"
exit 0
