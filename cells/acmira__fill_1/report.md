acmira__fill_1: 0.48 x 3.33 um = 1.598 um2; sky130_fd_sc_hs__fill_1 0.48 x 3.33 = 1.598 um2 (ours 1.00x); sky130_fd_sc_hd__fill_1 0.46 x 2.72 = 1.251 um2 (ours 1.28x)
