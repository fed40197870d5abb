acmira__buf_1: 2.40 x 3.33 um = 7.992 um2; sky130_fd_sc_hs__buf_1 1.92 x 3.33 = 6.394 um2 (ours 1.25x); sky130_fd_sc_hd__buf_1 1.38 x 2.72 = 3.754 um2 (ours 2.13x)
