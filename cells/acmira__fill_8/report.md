acmira__fill_8: 3.84 x 3.33 um = 12.787 um2; sky130_fd_sc_hs__fill_8 3.84 x 3.33 = 12.787 um2 (ours 1.00x); sky130_fd_sc_hd__fill_8 3.68 x 2.72 = 10.010 um2 (ours 1.28x)
