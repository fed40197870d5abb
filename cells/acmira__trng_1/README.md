# acmira__trng_1 — metastable random-bit cell (13 sites, 6.24 x 3.33 um)

CLK=0: Q and QB precharged to VPWR, both feet off.  CLK=1: precharge off,
both feet on; the equalised pair discharges into metastability and resolves
by noise and mismatch.  Y = !Q through a VPWR buffer (mirror dummy on QB).
Layout: `acmira::store::pair trng` (gen/acmira_cell_store.tcl); the
cross-coupling rows are li at two heights (the met1 row B of the PUF cells
was tried here and raised the ss worst-case cycle energy past the 50 fJ
bound through one slow-resolving seed, so it is not used).

## Bench (scripts/store/trng.py, `make build/store/trng.result`)

Parasitic netlist build/cells/acmira__trng_1/acmira__trng_1.pex.spice, 25 C,
1.8 V, 48 mismatch seeds per corner (setseed + reset), 2 fF on Y.
Cycle: CLK=0 0-2 ns, CLK=1 2-6 ns, CLK=0 6-8 ns.  Resolution time: CLK
rise (50 %) to |V(Q)-V(QB)| > 90 % VDD.

Resolution-time distribution (48 seeds):

| corner | min | median | p90 | max | mean / sd | ones | bound (max) |
|---|---|---|---|---|---|---|---|
| tt_mm | 185 ps | 285 ps | 406 ps | 528 ps | 299 / 77 ps | 23/48 | 1000 ps |
| ss_mm | 230 ps | 368 ps | 581 ps | 796 ps | 397 / 128 ps | 23/48 | 1500 ps |

(The tail is the metastable one: seeds whose mismatch nearly balances the
pair resolve late.  The ones count is over mismatch draws, nominal noise
free; it says the cell is not biased, not that its output is random.)

Supply current from VPWR (max over seeds, mean in brackets):

| corner | reset (CLK=0, 1.5-2 ns) | evaluate (after resolution, 5.5-6 ns) | reset after a bit (7.5-8 ns) | energy per cycle mean / max |
|---|---|---|---|---|
| tt_mm | 0.26 nA (0.14) | 0.32 nA (0.19) | 26.6 nA (26.0) | 36.1 / 46.2 fJ |
| ss_mm | 0.05 nA (0.03) | 0.05 nA (0.04) | 29.6 nA (28.9) | 35.3 / 43.9 fJ |

Bounds: static reset/evaluate 1 nA, reset-after-bit 50 nA (the foot node
of the winning side still charging through its latch nfet in
subthreshold 1.5-2 ns after CLK falls), energy per cycle 50 fJ.

Offset test (scripts/store/offset.py): 2 uA pulled from Q (or QB) while
CLK rises forces Y=1 (Y=0) at tt and ss, equal to the Verilog model
tests/cases/store/store_models.v.

Liberty: Y is no function of CLK (random after each rising edge), so an arc
CLK -> Y with a function would be false; the desc is of kind `blackbox`: pins,
measured input capacitance and leakage, no function, no arcs.
