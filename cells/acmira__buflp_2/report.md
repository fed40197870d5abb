acmira__buflp_2: 3.36 x 3.33 um = 11.189 um2; sky130_fd_sc_hs__buf_2 2.40 x 3.33 = 7.992 um2 (ours 1.40x); sky130_fd_sc_hd__buf_2 1.84 x 2.72 = 5.005 um2 (ours 2.24x)
