# acmira__buf_4: X = A, stage 1 two fingers, stage 2 four fingers:
# acmira::cell::pbuf (gen/acmira_cell_pinv.tcl); lvt pull-downs.
namespace eval acmira::cell {
    pbuf acmira__buf_4 {stages {
        {nf 2 wn 0.55 wp 0.84 ntype nfet_01v8_lvt}
        {nf 4 wn 0.65 wp 1.07 ntype nfet_01v8_lvt}
    }}
}
