#!/bin/bash
# make's SHELL: runs each recipe line with bash and adds its wall time to
# build/timing.log under the stage the rule belongs to (STAGE), for the
# per-stage timing table at the end of `make test`.
t0=$(date +%s.%N)
/bin/bash "$@"
rc=$?
if [ -n "${STAGE:-}" ] && [ -d build ]; then
    printf '%s %.2f\n' "$STAGE" "$(echo "$(date +%s.%N) - $t0" | bc)" >> build/timing.log
fi
exit $rc
