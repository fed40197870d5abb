acmira__dlygate_1: 5.28 x 3.33 um = 17.582 um2; sky130_fd_sc_hs__dlygate4sd1_1 3.84 x 3.33 = 12.787 um2 (ours 1.38x); sky130_fd_sc_hd__dlygate4sd1_1 3.22 x 2.72 = 8.758 um2 (ours 2.01x)
