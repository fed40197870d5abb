acmira__trng_1: 6.24 x 3.33 um = 20.779 um2; sky130_fd_sc_hs__dlxtp_1 7.68 x 3.33 = 25.574 um2 (ours 0.81x); sky130_fd_sc_hd__dlxtp_1 5.52 x 2.72 = 15.014 um2 (ours 1.38x)
