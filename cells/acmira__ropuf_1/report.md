acmira__ropuf_1: 2.40 x 3.33 um = 7.992 um2; sky130_fd_sc_hs__nand2_1 1.44 x 3.33 = 4.795 um2 (ours 1.67x); sky130_fd_sc_hd__nand2_1 1.38 x 2.72 = 3.754 um2 (ours 2.13x)
