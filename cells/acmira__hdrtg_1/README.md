acmira__hdrtg_1: transmission-gate header switch, 6 sites.  VSW = VPWR
while EN = 1 (nfets gate EN, pfets gate ENB = !EN from the cell's own
inverter), VSW floating while EN = 0.  Two gates per device type around one
Checks: `make build/cells/acmira__hdrtg_1.result` (Magic drc(full) + KLayout between both taps, netgen LVS vs the .cdl): PASS at hand-off.
