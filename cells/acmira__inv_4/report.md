acmira__inv_4: 2.40 x 3.33 um = 7.992 um2; sky130_fd_sc_hs__inv_4 2.40 x 3.33 = 7.992 um2 (ours 1.00x); sky130_fd_sc_hd__inv_4 2.30 x 2.72 = 6.256 um2 (ours 1.28x)
