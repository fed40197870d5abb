acmira__ropuf_1: ring-oscillator PUF stage, 5 sites.  Y = !(A & EN):
an inverter of A while EN = 1 (an odd ring of these oscillates), Y held
high while EN = 0 (the ring stops).  One NAND2 (acmira::cell::nand_half):
Checks: `make build/cells/acmira__ropuf_1.result` (Magic drc(full) + KLayout between both taps, netgen LVS vs the .cdl): PASS at hand-off.

Monte-Carlo (scripts/arb/mc.py, extracted, tt_mm, 32 instances): 16 rings of
5 stages per instance (stage 0 takes EN, stages 1-4 have EN tied high),
8 disjoint pairs; bit = the faster ring of the pair (first to its 4th rising
edge; nominal period 592 ps).  Ones-ratio 0.551, mean inter-instance
Hamming distance 0.507, reproducible; see ../acmira__arbsw_1/mc_report.md.
Energy per readout bit (scripts/arb/energy.py, tt): a pair of rings for one
4.68 ns window takes 1.67 pJ (VPWR) per bit, counters not included.
