acmira__arbsw_2: restoring arbiter switch stage, 13 sites (6.24 x 3.33 um).
The transmission-gate mux ring of arbsw_1 (same devices, same symmetry,
acmira::cell::arbsw_ring) followed by a mirror-symmetric pair of inverters
(acmira::cell::drv_pair: n 0.705 um, p 1.075 um, sharing their rail strips)
driving the outputs:

    C=0: YT = !A, YB = !B (straight)      C=1: YT = !B, YB = !A (crossed)

The crossing behaviour is that of arbsw_1; both paths invert, so a chain of
N stages races one edge polarity on both paths (N even: the polarity of the
input).  Each output is an inverter, so a chain is a gate chain, not an RC
ladder (16 stages: 1.81 ns nominal, about 113 ps a stage).
Internal mux nodes MT (met1 track 1) / MB (met1 track 7) run right to the
inverter pads on li tracks 8 and 12; MB's run is longer, so MT's met1 goes
on 2 um past its pad as a dangling stub (`mtbal`) to even the loads.

Checks: `make build/cells/acmira__arbsw_2.result` (Magic drc(full) + KLayout
between both taps, netgen LVS vs the .cdl): PASS; abutment array
(`make build/array.result`): 0 / 0; LEF check: all PASS.

Extracted top-vs-bottom skew (scripts/arb/bench_arbsw.py; A/B from two
acmira__inv_1, each output loaded by a second arbsw_2 with 2 fF; bound
|skew| <= 2 % of the mean stage delay; fall/rise = edge at the stage input):

| C | edge | d(YT) | d(YB) | skew |
|---|---|---|---|---|
| 0 | fall | 115.25 ps | 117.04 ps | -1.79 ps (1.59 %) |
| 0 | rise | 108.99 ps | 108.90 ps | +0.09 ps (0.08 %) |
| 1 | fall | 110.55 ps | 111.61 ps | -1.06 ps (0.94 %) |
| 1 | rise | 114.58 ps | 114.60 ps | -0.02 ps (0.02 %) |

+1 fF on YT is caught by the same bound (skew +5.7 ... +6.6 ps, about 5 %).
Without the stub the skews were -3.6 ... -5.9 ps (3.2 ... 5.3 %, FAIL).

Energy (scripts/arb/energy.py, tt): a 16-stage chain + arblatch_1 takes
1.06 pJ per evaluation (edge up and back down; 1035 fJ VPWR + 28 fJ edge
source), i.e. 1.06 pJ per response bit, about 65 fJ per stage.
Monte-Carlo results: ../acmira__arbsw_1/mc_report.md.
