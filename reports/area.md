# Cell areas beside the kit

Generated from lef/acmira.lef and the kit LEFs by scripts/area_report.py.

| cell | size (um) | area (um2) | hs cell | hs area | ours/hs | hd cell | hd area | ours/hd |
|---|---|---|---|---|---|---|---|---|
| acmira__arblatch_1 | 4.80 x 3.33 | 15.984 | sky130_fd_sc_hs__nand2_1 | 4.795 | 3.33 | sky130_fd_sc_hd__nand2_1 | 3.754 | 4.26 |
| acmira__arbsw_1 | 3.84 x 3.33 | 12.787 | sky130_fd_sc_hs__mux2_1 | 14.386 | 0.89 | sky130_fd_sc_hd__mux2_1 | 11.261 | 1.14 |
| acmira__arbsw_2 | 6.24 x 3.33 | 20.779 | sky130_fd_sc_hs__mux2_2 | 17.582 | 1.18 | sky130_fd_sc_hd__mux2_2 | 11.261 | 1.85 |
| acmira__buf_1 | 2.40 x 3.33 | 7.992 | sky130_fd_sc_hs__buf_1 | 6.394 | 1.25 | sky130_fd_sc_hd__buf_1 | 3.754 | 2.13 |
| acmira__buf_2 | 2.40 x 3.33 | 7.992 | sky130_fd_sc_hs__buf_2 | 7.992 | 1.00 | sky130_fd_sc_hd__buf_2 | 5.005 | 1.60 |
| acmira__buf_4 | 3.84 x 3.33 | 12.787 | sky130_fd_sc_hs__buf_4 | 11.189 | 1.14 | sky130_fd_sc_hd__buf_4 | 7.507 | 1.70 |
| acmira__buf_8 | 6.72 x 3.33 | 22.378 | sky130_fd_sc_hs__buf_8 | 19.181 | 1.17 | sky130_fd_sc_hd__buf_8 | 15.014 | 1.49 |
| acmira__buflp_2 | 3.36 x 3.33 | 11.189 | sky130_fd_sc_hs__buf_2 | 7.992 | 1.40 | sky130_fd_sc_hd__buf_2 | 5.005 | 2.24 |
| acmira__clkbuf_2 | 2.40 x 3.33 | 7.992 | sky130_fd_sc_hs__clkbuf_2 | 6.394 | 1.25 | sky130_fd_sc_hd__clkbuf_2 | 5.005 | 1.60 |
| acmira__clkbuf_8 | 5.76 x 3.33 | 19.181 | sky130_fd_sc_hs__clkbuf_8 | 17.582 | 1.09 | sky130_fd_sc_hd__clkbuf_8 | 13.763 | 1.39 |
| acmira__cspuf_1 | 7.20 x 3.33 | 23.976 | sky130_fd_sc_hs__dlxtp_1 | 25.574 | 0.94 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | 1.60 |
| acmira__decap_4 | 1.92 x 3.33 | 6.394 | sky130_fd_sc_hs__decap_4 | 6.394 | 1.00 | sky130_fd_sc_hd__decap_4 | 5.005 | 1.28 |
| acmira__decap_8 | 3.84 x 3.33 | 12.787 | sky130_fd_sc_hs__decap_8 | 12.787 | 1.00 | sky130_fd_sc_hd__decap_8 | 10.010 | 1.28 |
| acmira__dlygate_1 | 5.28 x 3.33 | 17.582 | sky130_fd_sc_hs__dlygate4sd1_1 | 12.787 | 1.38 | sky130_fd_sc_hd__dlygate4sd1_1 | 8.758 | 2.01 |
| acmira__fill_1 | 0.48 x 3.33 | 1.598 | sky130_fd_sc_hs__fill_1 | 1.598 | 1.00 | sky130_fd_sc_hd__fill_1 | 1.251 | 1.28 |
| acmira__fill_2 | 0.96 x 3.33 | 3.197 | sky130_fd_sc_hs__fill_2 | 3.197 | 1.00 | sky130_fd_sc_hd__fill_2 | 2.502 | 1.28 |
| acmira__fill_4 | 1.92 x 3.33 | 6.394 | sky130_fd_sc_hs__fill_4 | 6.394 | 1.00 | sky130_fd_sc_hd__fill_4 | 5.005 | 1.28 |
| acmira__fill_8 | 3.84 x 3.33 | 12.787 | sky130_fd_sc_hs__fill_8 | 12.787 | 1.00 | sky130_fd_sc_hd__fill_8 | 10.010 | 1.28 |
| acmira__hdrtg_1 | 3.84 x 3.33 | 12.787 | sky130_fd_sc_hs__ebufn_1 | 12.787 | 1.00 | sky130_fd_sc_hd__ebufn_1 | 10.010 | 1.28 |
| acmira__hdrtg_2 | 5.76 x 3.33 | 19.181 | sky130_fd_sc_hs__ebufn_2 | 14.386 | 1.33 | sky130_fd_sc_hd__ebufn_2 | 11.261 | 1.70 |
| acmira__inv_1 | 0.96 x 3.33 | 3.197 | sky130_fd_sc_hs__inv_1 | 4.795 | 0.67 | sky130_fd_sc_hd__inv_1 | 3.754 | 0.85 |
| acmira__inv_2 | 1.44 x 3.33 | 4.795 | sky130_fd_sc_hs__inv_2 | 4.795 | 1.00 | sky130_fd_sc_hd__inv_2 | 3.754 | 1.28 |
| acmira__inv_4 | 2.40 x 3.33 | 7.992 | sky130_fd_sc_hs__inv_4 | 7.992 | 1.00 | sky130_fd_sc_hd__inv_4 | 6.256 | 1.28 |
| acmira__invlp_1 | 0.96 x 3.33 | 3.197 | sky130_fd_sc_hs__inv_1 | 4.795 | 0.67 | sky130_fd_sc_hd__inv_1 | 3.754 | 0.85 |
| acmira__invlp_2 | 1.44 x 3.33 | 4.795 | sky130_fd_sc_hs__inv_2 | 4.795 | 1.00 | sky130_fd_sc_hd__inv_2 | 3.754 | 1.28 |
| acmira__ropuf_1 | 2.40 x 3.33 | 7.992 | sky130_fd_sc_hs__nand2_1 | 4.795 | 1.67 | sky130_fd_sc_hd__nand2_1 | 3.754 | 2.13 |
| acmira__srampuf_1 | 5.28 x 3.33 | 17.582 | sky130_fd_sc_hs__dlxtp_1 | 25.574 | 0.69 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | 1.17 |
| acmira__srampuf_2 | 5.28 x 3.33 | 17.582 | sky130_fd_sc_hs__dlxtp_1 | 25.574 | 0.69 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | 1.17 |
| acmira__tap_1 | 0.48 x 3.33 | 1.598 | sky130_fd_sc_hs__tapvpwrvgnd_1 | 1.598 | 1.00 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 1.28 |
| acmira__tiehi_1 | 1.44 x 3.33 | 4.795 | sky130_fd_sc_hs__conb_1 | 4.795 | 1.00 | sky130_fd_sc_hd__conb_1 | 3.754 | 1.28 |
| acmira__tielo_1 | 1.44 x 3.33 | 4.795 | sky130_fd_sc_hs__conb_1 | 4.795 | 1.00 | sky130_fd_sc_hd__conb_1 | 3.754 | 1.28 |
| acmira__trng_1 | 6.24 x 3.33 | 20.779 | sky130_fd_sc_hs__dlxtp_1 | 25.574 | 0.81 | sky130_fd_sc_hd__dlxtp_1 | 15.014 | 1.38 |
