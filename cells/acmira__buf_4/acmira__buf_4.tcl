# acmira__buf_4: X = A, stage 1 two fingers, stage 2 four fingers:
# acmira::cell::pbuf (gen/acmira_cell_pinv.tcl); lvt pull-downs.
namespace eval acmira::cell {
    # output stage: the logic pfet finger of the tech table
    pbuf acmira__buf_4 [list stages [list \
        {nf 2 wn 0.55 wp 0.84 ntype nfet_01v8_lvt} \
        [list nf 4 wn 0.65 wp [T device logic_wp] ntype nfet_01v8_lvt]]]
}
