acmira__arbsw_1: arbiter switch stage, 8 sites.  Two transmission-gate
2:1 muxes with the complementary challenge made inside:
  C=0: YT = A, YB = B (straight)      C=1: YT = B, YB = A (crossed)
Checks: `make build/cells/acmira__arbsw_1.result` (Magic drc(full) + KLayout between both taps, netgen LVS vs the .cdl): PASS at hand-off.
Benches: scripts/arb/bench_arbsw.py (skew, latch bias), scripts/arb/faults.sh (swap_inputs), scripts/arb/mc.py (arbiter MC, not yet working).
