acmira__buf_8: 6.24 x 3.33 um = 20.779 um2; sky130_fd_sc_hs__buf_8 5.76 x 3.33 = 19.181 um2 (ours 1.08x); sky130_fd_sc_hd__buf_8 5.52 x 2.72 = 15.014 um2 (ours 1.38x)
