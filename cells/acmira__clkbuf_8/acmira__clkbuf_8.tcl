# acmira__clkbuf_8: X = A, clock buffer: acmira::cell::pbuf
# (gen/acmira_cell_pinv.tcl): narrow pull-downs in the output stage (less
# junction and gate charge: energy at equal load below hs at every corner),
# a strong first-stage pull-up for the falling output.
namespace eval acmira::cell {
    pbuf acmira__clkbuf_8 {stages {
        {nf 2 wn 0.45 wp 1.07 ntype nfet_01v8_lvt}
        {nf 8 wn 0.5 wp 1.05 ntype nfet_01v8_lvt}
    }}
}
