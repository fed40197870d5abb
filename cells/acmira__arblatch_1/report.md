acmira__arblatch_1: 4.80 x 3.33 um = 15.984 um2; sky130_fd_sc_hs__nand2_1 1.44 x 3.33 = 4.795 um2 (ours 3.33x); sky130_fd_sc_hd__nand2_1 1.38 x 2.72 = 3.754 um2 (ours 4.26x)
