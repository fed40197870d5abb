# acmira__buf_1: X = A, two inverter stages of one finger each:
# acmira::cell::pbuf (gen/acmira_cell_pinv.tcl); lvt pull-downs.
namespace eval acmira::cell {
    # output stage: the logic pfet finger of the tech table
    pbuf acmira__buf_1 [list stages [list \
        {nf 1 wn 0.55 wp 0.84 ntype nfet_01v8_lvt} \
        [list nf 1 wn 0.65 wp [T device logic_wp] ntype nfet_01v8_lvt]]]
}
