#!/bin/bash
# Run a Magic Tcl script in batch with the sky130A tech (no display).
# usage: magic.sh script.tcl [extra env passed through]
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$@" </dev/null
