acmira__cspuf_1: 7.20 x 3.33 um = 23.976 um2; sky130_fd_sc_hs__dlxtp_1 7.68 x 3.33 = 25.574 um2 (ours 0.94x); sky130_fd_sc_hd__dlxtp_1 5.52 x 2.72 = 15.014 um2 (ours 1.60x)
