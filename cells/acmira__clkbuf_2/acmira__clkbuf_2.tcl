# acmira__clkbuf_2: X = A, clock buffer: acmira::cell::pbuf
# (gen/acmira_cell_pinv.tcl), the pull-up/pull-down ratio chosen for equal
# rise and fall delay (balanced clock edges).
namespace eval acmira::cell {
    pbuf acmira__clkbuf_2 {stages {
        {nf 1 wn 0.45 wp 0.92 ntype nfet_01v8_lvt}
        {nf 2 wn 0.5 wp 1.0 ntype nfet_01v8_lvt}
    }}
}
