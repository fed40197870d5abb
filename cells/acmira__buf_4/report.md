acmira__buf_4: 3.84 x 3.33 um = 12.787 um2; sky130_fd_sc_hs__buf_4 3.36 x 3.33 = 11.189 um2 (ours 1.14x); sky130_fd_sc_hd__buf_4 2.76 x 2.72 = 7.507 um2 (ours 1.70x)
