acmira__hdrtg_2: 4.80 x 3.33 um = 15.984 um2; sky130_fd_sc_hs__ebufn_2 4.32 x 3.33 = 14.386 um2 (ours 1.11x); sky130_fd_sc_hd__ebufn_2 4.14 x 2.72 = 11.261 um2 (ours 1.42x)
