# acmira__buf_1: X = A, two inverter stages of one finger each:
# acmira::cell::pbuf (gen/acmira_cell_pinv.tcl); lvt pull-downs.
namespace eval acmira::cell {
    pbuf acmira__buf_1 {stages {
        {nf 1 wn 0.55 wp 0.84 ntype nfet_01v8_lvt}
        {nf 1 wn 0.65 wp 1.07 ntype nfet_01v8_lvt}
    }}
}
