# acmira__clkbuf_8: X = A, clock buffer: acmira::cell::pbuf
# (gen/acmira_cell_pinv.tcl): narrow pull-downs in the output stage (less
# junction and gate charge: energy at equal load below hs at every corner),
# a strong first-stage pull-up for the falling output.
namespace eval acmira::cell {
    # first stage: the logic pfet finger of the tech table
    pbuf acmira__clkbuf_8 [list stages [list \
        [list nf 2 wn 0.45 wp [T device logic_wp] ntype nfet_01v8_lvt] \
        {nf 8 wn 0.5 wp 1.05 ntype nfet_01v8_lvt}]]
}
