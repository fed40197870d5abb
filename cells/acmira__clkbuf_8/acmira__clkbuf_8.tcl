# acmira__clkbuf_8: X = A, clock buffer: acmira::cell::pbuf
# (gen/acmira_cell_pinv.tcl), ratio for equal rise and fall delay.
namespace eval acmira::cell {
    pbuf acmira__clkbuf_8 {stages {
        {nf 2 wn 0.45 wp 1.0 ntype nfet_01v8_lvt}
        {nf 8 wn 0.62 wp 1.0 ntype nfet_01v8_lvt}
    }}
}
