acmira__arbsw_1: 3.84 x 3.33 um = 12.787 um2; sky130_fd_sc_hs__mux2_1 4.32 x 3.33 = 14.386 um2 (ours 0.89x); sky130_fd_sc_hd__mux2_1 4.14 x 2.72 = 11.261 um2 (ours 1.14x)
