# acmira__buf_2: X = A, stage 1 one finger, stage 2 two fingers (S X S):
# acmira::cell::pbuf (gen/acmira_cell_pinv.tcl); lvt pull-downs.
namespace eval acmira::cell {
    pbuf acmira__buf_2 {stages {
        {nf 1 wn 0.55 wp 0.84 ntype nfet_01v8_lvt}
        {nf 2 wn 0.65 wp 1.0 ntype nfet_01v8_lvt}
    }}
}
