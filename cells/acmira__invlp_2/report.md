acmira__invlp_2: 1.44 x 3.33 um = 4.795 um2; sky130_fd_sc_hs__inv_2 1.44 x 3.33 = 4.795 um2 (ours 1.00x); sky130_fd_sc_hd__inv_2 1.38 x 2.72 = 3.754 um2 (ours 1.28x)
