acmira__arbsw_2: 6.24 x 3.33 um = 20.779 um2; sky130_fd_sc_hs__mux2_2 5.28 x 3.33 = 17.582 um2 (ours 1.18x); sky130_fd_sc_hd__mux2_2 4.14 x 2.72 = 11.261 um2 (ours 1.85x)
