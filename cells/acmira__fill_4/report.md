acmira__fill_4: 1.92 x 3.33 um = 6.394 um2; sky130_fd_sc_hs__fill_4 1.92 x 3.33 = 6.394 um2 (ours 1.00x); sky130_fd_sc_hd__fill_4 1.84 x 2.72 = 5.005 um2 (ours 1.28x)
