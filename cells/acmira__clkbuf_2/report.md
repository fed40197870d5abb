acmira__clkbuf_2: 2.40 x 3.33 um = 7.992 um2; sky130_fd_sc_hs__clkbuf_2 1.92 x 3.33 = 6.394 um2 (ours 1.25x); sky130_fd_sc_hd__clkbuf_2 1.84 x 2.72 = 5.005 um2 (ours 1.60x)
