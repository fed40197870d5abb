acmira__arblatch_1: SR-latch arbiter, 10 sites.  Two cross-coupled NAND2
(acmira::cell::nand_half), the right one the mirror image of the left:
  Q = !(A & QN)     QN = !(B & Q)
Checks: `make build/cells/acmira__arblatch_1.result` (Magic drc(full) + KLayout between both taps, netgen LVS vs the .cdl): PASS at hand-off.

Liberty (acmira__arblatch_1.desc.tcl): described honestly as far as a
combinational description goes: Q = !(A&!B), QN = !(B&!A), arcs A->Q and
B->QN negative unate from the rest state (other input low).  The A=B=1
entry is the held decision, which the functions do not express (comment in
the desc).  Race bias: scripts/arb/bench_arbsw.py.
