acmira__hdrtg_2: transmission-gate header switch, 8 sites, twice the
devices of hdrtg_1 (four gates per type, strips VPWR VSW VPWR VSW VPWR).
The two VSW columns join on met1 tracks 2, 5 and 6 (an mcon on each column
Checks: `make build/cells/acmira__hdrtg_2.result` (Magic drc(full) + KLayout between both taps, netgen LVS vs the .cdl): PASS at hand-off.
