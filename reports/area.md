# Cell areas beside the kit

Generated from lef/acmira.lef and the kit LEFs by scripts/area_report.py.

| cell | size (um) | area (um2) | hs cell | hs area | ours/hs | hd cell | hd area | ours/hd |
|---|---|---|---|---|---|---|---|---|
| acmira__buf_2 | 2.40 x 3.33 | 7.992 | sky130_fd_sc_hs__buf_2 | 7.992 | 1.00 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.60 |
| acmira__decap_4 | 1.92 x 3.33 | 6.394 | sky130_fd_sc_hs__decap_4 | 6.394 | 1.00 | sky130_fd_sc_hd__decap_4 | 5.005 | 1.28 |
| acmira__decap_8 | 3.84 x 3.33 | 12.787 | sky130_fd_sc_hs__decap_8 | 12.787 | 1.00 | sky130_fd_sc_hd__decap_8 | 10.010 | 1.28 |
| acmira__fill_1 | 0.48 x 3.33 | 1.598 | sky130_fd_sc_hs__fill_1 | 1.598 | 1.00 | sky130_fd_sc_hd__fill_1 | 1.251 | 1.28 |
| acmira__fill_2 | 0.96 x 3.33 | 3.197 | sky130_fd_sc_hs__fill_2 | 3.197 | 1.00 | sky130_fd_sc_hd__fill_2 | 2.502 | 1.28 |
| acmira__fill_4 | 1.92 x 3.33 | 6.394 | sky130_fd_sc_hs__fill_4 | 6.394 | 1.00 | sky130_fd_sc_hd__fill_4 | 5.005 | 1.28 |
| acmira__fill_8 | 3.84 x 3.33 | 12.787 | sky130_fd_sc_hs__fill_8 | 12.787 | 1.00 | sky130_fd_sc_hd__fill_8 | 10.010 | 1.28 |
| acmira__inv_1 | 0.96 x 3.33 | 3.197 | sky130_fd_sc_hs__inv_1 | 4.795 | 0.67 | sky130_fd_sc_hd__inv_1 | 3.754 | 0.85 |
| acmira__inv_2 | 1.44 x 3.33 | 4.795 | sky130_fd_sc_hs__inv_2 | 4.795 | 1.00 | sky130_fd_sc_hd__inv_2 | 3.754 | 1.28 |
| acmira__inv_4 | 2.40 x 3.33 | 7.992 | sky130_fd_sc_hs__inv_4 | 7.992 | 1.00 | sky130_fd_sc_hd__inv_4 | 6.256 | 1.28 |
| acmira__tap_1 | 0.48 x 3.33 | 1.598 | sky130_fd_sc_hs__tapvpwrvgnd_1 | 1.598 | 1.00 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 1.28 |
| acmira__tiehi_1 | 1.44 x 3.33 | 4.795 | sky130_fd_sc_hs__conb_1 | 4.795 | 1.00 | sky130_fd_sc_hd__conb_1 | 3.754 | 1.28 |
| acmira__tielo_1 | 1.44 x 3.33 | 4.795 | sky130_fd_sc_hs__conb_1 | 4.795 | 1.00 | sky130_fd_sc_hd__conb_1 | 3.754 | 1.28 |
