acmira__ropuf_1: ring-oscillator PUF stage, 5 sites.  Y = !(A & EN):
an inverter of A while EN = 1 (an odd ring of these oscillates), Y held
high while EN = 0 (the ring stops).  One NAND2 (acmira::cell::nand_half):
Checks: `make build/cells/acmira__ropuf_1.result` (Magic drc(full) + KLayout between both taps, netgen LVS vs the .cdl): PASS at hand-off.
