acmira__arblatch_1: SR-latch arbiter, 10 sites.  Two cross-coupled NAND2
(acmira::cell::nand_half), the right one the mirror image of the left:
  Q = !(A & QN)     QN = !(B & Q)
Checks: `make build/cells/acmira__arblatch_1.result` (Magic drc(full) + KLayout between both taps, netgen LVS vs the .cdl): PASS at hand-off.
