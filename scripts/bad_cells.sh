#!/bin/bash
# Bad cell sources (tests/cases/badcell/*.tcl) must fail the cell build with
# the message on their "# expect:" line (naming cell, parameter and rule);
# a source whose line reads "# expect: builds" is a limit case (the other side
# of a bad one) and must build.
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
for src in "$@"; do
    name=$(basename "$src" .tcl)
    cell=$(grep -oE '(begin|pinv|pbuf) acmira__[a-z_0-9]*' "$src" | head -1 | cut -d' ' -f2)
    expect=$(sed -n 's/^# expect: //p' "$src")
    out=$root/build/badcell/$name
    mkdir -p "$out"
    if CELL=$cell SRC=$(realpath "$src") OUT=$out "$here/magic.sh" "$here/build_cell.tcl" > "$out/build.txt" 2>&1; then
        if [ "$expect" = builds ]; then echo "PASS badcell/$name builds (limit case)"
        else echo "FAIL badcell/$name: the build succeeded"; fi
    elif [ "$expect" = builds ]; then
        echo "FAIL badcell/$name: a limit case that must build was refused: $(grep -m1 ERROR "$out/build.txt")"
    elif grep -qE -- "$expect" "$out/build.txt"; then
        echo "PASS badcell/$name refused: $(grep -m1 ERROR "$out/build.txt")"
    else
        echo "FAIL badcell/$name: wrong message: $(grep -m1 -i error "$out/build.txt")"
    fi
done
