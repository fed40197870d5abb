acmira__fill_2: 0.96 x 3.33 um = 3.197 um2; sky130_fd_sc_hs__fill_2 0.96 x 3.33 = 3.197 um2 (ours 1.00x); sky130_fd_sc_hd__fill_2 0.92 x 2.72 = 2.502 um2 (ours 1.28x)
