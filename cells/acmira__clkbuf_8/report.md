acmira__clkbuf_8: 5.76 x 3.33 um = 19.181 um2; sky130_fd_sc_hs__clkbuf_8 5.28 x 3.33 = 17.582 um2 (ours 1.09x); sky130_fd_sc_hd__clkbuf_8 5.06 x 2.72 = 13.763 um2 (ours 1.39x)
