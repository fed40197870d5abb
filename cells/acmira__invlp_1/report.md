acmira__invlp_1: 0.96 x 3.33 um = 3.197 um2; sky130_fd_sc_hs__inv_1 1.44 x 3.33 = 4.795 um2 (ours 0.67x); sky130_fd_sc_hd__inv_1 1.38 x 2.72 = 3.754 um2 (ours 0.85x)
