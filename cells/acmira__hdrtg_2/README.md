acmira__hdrtg_2: transmission-gate header switch, 10 sites (4.80 x 3.33 um),
twice the devices of hdrtg_1: six gates per type (strips VPWR VSW VPWR VSW
VPWR VSW VPWR; nfets 6 x 0.425 um, pfets 6 x 1.075 um, L 0.15).  The three
VSW columns join on met1 tracks 2, 5 and 6 (nine li-met1 cuts on VSW) and
every VSW strip keeps its full diffusion contact column.

Checks: `make build/cells/acmira__hdrtg_2.result` (Magic drc(full) + KLayout
between both taps, netgen LVS vs the .cdl): PASS.

Extracted (pex), tt, 25 C, 1.8 V, scripts/arb/bench_hdr.py (bounds unchanged):

| quantity | value | bound |
|---|---|---|
| Ron at 10 uA | 775 ohm | <= 1000 |
| VSW at 100 uA | 1.7206 V | >= 1.70 |
| off leakage (EN=0, VSW=0 V) | 1.73 nA | <= 2 nA |
| turn-on, 1 pF to 90 % | 2.31 ns | <= 3 ns |

(The previous 4-gate, 8-site version failed: 1135 ohm, 1.682 V, 3.34 ns.)

Cost per readout (scripts/arb/energy.py, tt): one EN on/off cycle with VSW
unloaded takes 36.9 fJ (32.8 fJ from VPWR, 4.1 fJ from EN).  Off: 1.73 nA x
1.8 V = 3.1 nW.  On at 100 uA: 79 mV drop, 7.9 uW conduction loss.

Liberty: a coarse-grain switch cell, as ../acmira__hdrtg_1/README.md explains
(VSW is a switched supply: a coarse-grain switch cell, not a logic output).
