acmira__buf_8: 6.72 x 3.33 um = 22.378 um2; sky130_fd_sc_hs__buf_8 5.76 x 3.33 = 19.181 um2 (ours 1.17x); sky130_fd_sc_hd__buf_8 5.52 x 2.72 = 15.014 um2 (ours 1.49x)
